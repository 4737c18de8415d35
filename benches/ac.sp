eista ac response at the nominal code
.include lib/leaves.inc
.include lib/fixture.inc
vin source vcm dc 0 ac 1

.control
ac dec 100 1k 100meg

* f0 and Q at node b
let response = v(xdut.b) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac f0_hz when phase=-90
meas ac gain_low find gain at=10k
meas ac gain_f0 find gain at=f0_hz
let q = gain_f0 / gain_low
print q

* response at the loaded output
let output = db(v(out) / (v(source) - v(vcm)))
meas ac passband_gain_db find output at=10k
meas ac output_10meg find output at=10meg
let stopband_atten_db = passband_gain_db - output_10meg
print stopband_atten_db
let corner_level = passband_gain_db - 3
meas ac f3db_hz when output=corner_level
.endc
.end
