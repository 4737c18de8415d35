eista macro at code 64, driven through 1 kohm and loaded by 2 pF
.include lib/drive.inc
vin source vcm dc 0 ac 1

.control
ac dec 100 1k 100meg

* node b is labelled in the macro's routing, so the extraction keeps its name
let response = v(xdut.b) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac f0_hz when phase=-90
meas ac gain_low find gain at=10k
meas ac gain_f0 find gain at=f0_hz
let q = gain_f0 / gain_low
print q
.endc
.end
