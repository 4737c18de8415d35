eista iref pin voltage, the current range that the DAC follows and f0 against iref at code 64
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0 ac 1
.save v(vdd) v(iref) i(vdd) v(xdut.b) v(source) v(vcm)

.control
dc ireference 0.2u 100u 0.2u
meas dc iref_pin_v find v(iref) at=10u
* the 10 Mohm of the fixture adds its own share to the pin current
let pin_current = "i-sweep" + (v(vdd) - v(iref)) / 10meg
let supply = -i(vdd) - pin_current
wrdata iref_sweep.txt pin_current supply v(iref)
destroy all

* f0 at node b with the pin current 1% either side of 10 uA
alter @ireference[dc] = 9.9u
ac dec 1000 300k 3meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_low_hz when phase=-90
set f0_low = "$&f0_low_hz"
alter @ireference[dc] = 10.1u
ac dec 1000 300k 3meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_high_hz when phase=-90
let f0_iref_sensitivity = ln(f0_high_hz / $f0_low) / ln(10.1 / 9.9)
print f0_iref_sensitivity
.endc
.end
