eista step response at the lowest used and full-scale codes
.include lib/leaves.inc
.include lib/fixture.inc
vin source vcm dc 0 pwl(0 0 1u 0 1.01u 0.05)
.save v(out)

.control
alterparam code = 14
reset
tran 2n 12u 0 5n
wrdata step_low.txt v(out)
destroy all

alterparam code = 255
reset
tran 2n 12u 0 5n
wrdata step_high.txt v(out)
.endc
.end
