eista x-port resistance and copy gain of both conveyors as terminated in the core
.include lib/leaves.inc
.option method=gear reltol=1e-4
.include lib/code.inc

vdd vdd 0 {vdd}
ireference vdd iref 10u
rreference vdd iref 10meg

* bias, signal ground and the buffer on ibuf, as in the filter
xdac vdd 0 iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf 0 eista_dac
xvcm vdd 0 vcm 0 eista_vcm
xbuffer vdd 0 vcm out ibuf 0 eista_buffer
cload out 0 2p

* conveyor 1, Z returned to the rails
vbias1 bias1 ib1 0
x1 vdd 0 vcm x1 zn1 zp1 bias1 eista_cccii
vzn1 vdd zn1 0
vzp1 zp1 0 0
ix1 0 x1 0

* conveyor 2, Z held where node a sits
vbias2 bias2 ib2 0
x2 vdd 0 vcm x2 z2 z2 bias2 eista_cccii
vz2 z2 0 {vdd/2}
ix2 0 x2 0

.control
* R_x over eight log-spaced codes, lowest used to full scale
shell rm -f rx.txt
foreach setting 14 21 32 48 73 111 168 255
  alterparam code = $setting
  reset
  dc ix1 -0.5u 0.5u 0.5u
  let rx = (v(x1)[2] - v(x1)[0]) / 1u
  let bias = i(vbias1)[1]
  set rx1 = "$&rx"
  set bias1 = "$&bias"
  dc ix2 -0.5u 0.5u 0.5u
  let rx = (v(x2)[2] - v(x2)[0]) / 1u
  let bias = i(vbias2)[1]
  echo $setting $bias1 $rx1 $&bias $&rx >> rx.txt
  destroy all
end

* nominal code
alterparam code = 64
reset
dc ix1 -0.5u 0.5u 0.5u
let r1_nominal_ohm = (v(x1)[2] - v(x1)[0]) / 1u
let k = ((i(vzn1)[2] - i(vzp1)[2]) - (i(vzn1)[0] - i(vzp1)[0])) / 1u
print r1_nominal_ohm k
dc ix2 -0.5u 0.5u 0.5u
let r2_nominal_ohm = (v(x2)[2] - v(x2)[0]) / 1u
let k = -(i(vz2)[2] - i(vz2)[0]) / 1u
print r2_nominal_ohm k
.endc
.end
