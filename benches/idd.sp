eista supply current with f0 set to 1 MHz
.include lib/leaves.inc
.include lib/fixture.inc
.include lib/search.inc
vin source vcm dc 0 ac 1
.save v(xdut.b) v(source) v(vcm) i(vdd)

.control
tran 20n 20u
meas tran supply_a avg i(vdd) from=10u to=20u
let idd_ua = -supply_a * 1e6
print idd_ua
.endc
.end
