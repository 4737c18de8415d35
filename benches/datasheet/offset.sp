eista untrimmed output offset with the input at vcm, code 64
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0
.save v(out) v(vcm) v(xdut.b)

.control
* the levels are averaged at the end of a transient from the operating point, because ngspice
* can replace a failed operating point silently by a transient one
tran 20n 20u
let output = (v(out) - v(vcm)) * 1e3
let core = (v(xdut.b) - v(vcm)) * 1e3
meas tran out_offset_mv avg output from=15u to=20u
meas tran core_offset_mv avg core from=15u to=20u
.endc
.end
