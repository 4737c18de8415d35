eista distortion against input amplitude at 100 kHz with f0 set to 1 MHz
.include ../lib/leaves.inc
.include ../lib/fixture.inc
.include ../lib/search.inc
.param amp=0.1
vin source vcm dc 0 ac 1 sin(0 {amp} 100k)
.save v(xdut.b) v(source) v(vcm) v(out)

.control
* 20 us to settle, then five whole periods
tran 2n 72u 20u 5n
wrdata thd_out.txt v(out)
.endc
.end
