eista output level, linear range of in and out, input capacitance and vcm source impedance at code 64
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0 ac 1
ivcm 0 vcm dc 0 ac 0
.save v(out) v(vcm) v(vdd) v(in) v(xdut.b) v(source)

.control
* levels with in at vcm, averaged at the end of a transient because a failed operating point
* would silently turn into a transient one
tran 20n 20u
meas tran out_v avg v(out) from=15u to=20u
meas tran vcm_v avg v(vcm) from=15u to=20u
let out_vcm_mv = (out_v - vcm_v) * 1e3
print out_v vcm_v out_vcm_mv
destroy all

* in from vss to vdd, the sweep variable being in less vcm
op
let low = -v(vcm)
let high = v(vdd) - v(vcm)
set low = "$&low"
set high = "$&high"
destroy all
dc vin $low $high 5m
wrdata out_range.txt v(out) v(xdut.b) v(vcm)
destroy all

* in's capacitance from the current that the 1 kohm source feeds it
ac dec 10 10k 1meg
let admittance = (v(source) - v(in)) / 1k / v(in)
let capacitance = imag(admittance) / (2 * pi * frequency) * 1e15
meas ac in_cap_ff find capacitance at=100k
destroy all

* vcm's source impedance, 1 A of ac current into the pin with the source of in referred to vcm
alter @vin[acmag] = 0
alter @ivcm[acmag] = 1
ac dec 20 100 10meg
let impedance = mag(v(vcm))
meas ac vcm_z_1k_ohm find impedance at=1k
meas ac vcm_z_100k_ohm find impedance at=100k
meas ac vcm_z_1meg_ohm find impedance at=1meg
.endc
.end
