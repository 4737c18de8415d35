eista tuning range at the lowest used and full-scale codes
.include lib/leaves.inc
.include lib/fixture.inc
vin source vcm dc 0 ac 1
.save v(xdut.b) v(source) v(vcm)

.control
alterparam code = 14
reset
ac dec 100 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_low_hz when phase=-90
destroy all

alterparam code = 255
reset
ac dec 100 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_high_hz when phase=-90
.endc
.end
