eista output against capacitive and resistive loads with f0 set to 1 MHz
.include ../lib/leaves.inc
.include ../lib/fixture.inc
.include ../lib/search.inc
vin source vcm dc 0 ac 1 pwl(0 0 1u 0 1.01u 0.05)
* loads beside the fixture's 2 pF, the resistor returned to vss
cextra out 0 1e-18
rextra out 0 1e12
.save v(out) v(source) v(vcm) v(xdut.b)

.control
* the total capacitance at out, then the resistor with the 2 pF alone. A heavy resistor can pull out
* to vss so that the step never arrives, and the nanovolt in the overshoot's divisor keeps that run alive.
foreach total 2e-12 5e-12 10e-12 20e-12 30e-12 50e-12 100e-12
  let extra = $total - 2e-12 + 1e-18
  alter @cextra[capacitance] = $&extra
  ac dec 50 1k 100meg
  let gain_db = db(v(out) / (v(source) - v(vcm)))
  meas ac gain_10k_db find gain_db at=10k
  let loss_db = gain_db - gain_10k_db
  meas ac f3db_hz when loss_db=-3
  set gain = "$&gain_10k_db"
  set corner = "$&f3db_hz"
  destroy all
  tran 10n 8u
  meas tran before_v avg v(out) from=0.5u to=1u
  meas tran final_v avg v(out) from=7u to=8u
  meas tran peak_v max v(out) from=1u to=8u
  let overshoot = (peak_v - final_v) / (abs(final_v - before_v) + 1e-9) * 100
  echo "load_row c $total $gain $corner $&overshoot"
  destroy all
end
alter @cextra[capacitance] = 1e-18

foreach resistance 1e12 1e6 200e3 100e3 70e3 50e3 20e3
  alter @rextra[resistance] = $resistance
  ac dec 50 1k 100meg
  let gain_db = db(v(out) / (v(source) - v(vcm)))
  meas ac gain_10k_db find gain_db at=10k
  let loss_db = gain_db - gain_10k_db
  meas ac f3db_hz when loss_db=-3
  set gain = "$&gain_10k_db"
  set corner = "$&f3db_hz"
  destroy all
  tran 10n 8u
  meas tran before_v avg v(out) from=0.5u to=1u
  meas tran final_v avg v(out) from=7u to=8u
  meas tran peak_v max v(out) from=1u to=8u
  let overshoot = (peak_v - final_v) / (abs(final_v - before_v) + 1e-9) * 100
  echo "load_row r $resistance $gain $corner $&overshoot"
  destroy all
end
.endc
.end
