eista supply current at codes 14, 64, 128 and 255
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0
.save i(vdd)

.control
foreach setting 14 64 128 255
  alterparam code = $setting
  reset
  tran 20n 20u
  meas tran supply_a avg i(vdd) from=10u to=20u
  let idd_code{$setting}_ua = -supply_a * 1e6
  print idd_code{$setting}_ua
  destroy all
end
.endc
.end
