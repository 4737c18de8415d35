eista_dac block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/eista_dac.spice

.param vdd=3.3 code=64
.param c0={floor(code/1)-2*floor(code/2)}
.param c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)}
.param c4={floor(code/16)-2*floor(code/32)}
.param c5={floor(code/32)-2*floor(code/64)}
.param c6={floor(code/64)-2*floor(code/128)}
.param c7={floor(code/128)-2*floor(code/256)}

vdd vdd 0 {vdd}

* reference
iref vdd rin 10u
rref vdd rin 10meg
vmr rin iref 0

* code
vb0 s0 0 {vdd*c0}
rb0 s0 b0 1k
vb1 s1 0 {vdd*c1}
rb1 s1 b1 1k
vb2 s2 0 {vdd*c2}
rb2 s2 b2 1k
vb3 s3 0 {vdd*c3}
rb3 s3 b3 1k
vb4 s4 0 {vdd*c4}
rb4 s4 b4 1k
vb5 s5 0 {vdd*c5}
rb5 s5 b5 1k
vb6 s6 0 {vdd*c6}
rb6 s6 b6 1k
vb7 s7 0 {vdd*c7}
rb7 s7 b7 1k

xdac vdd 0 iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf 0 eista_dac

* receiving diodes
vm1 d1 ib1 0
xl1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm2 d2 ib2 0
xl2 d2 d2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm3 d3 ibuf 0
xl3 d3 d3 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* compliance at full scale, pins held at 1.2 V and vdd - 0.6 V
vdd2 vdd2 0 {vdd}
rf0 vdd2 f0 1k
rf1 vdd2 f1 1k
rf2 vdd2 f2 1k
rf3 vdd2 f3 1k
rf4 vdd2 f4 1k
rf5 vdd2 f5 1k
rf6 vdd2 f6 1k
rf7 vdd2 f7 1k
iref_lo vdd2 iref_lo 10u
rref_lo vdd2 iref_lo 10meg
xdac_lo vdd2 0 iref_lo f0 f1 f2 f3 f4 f5 f6 f7 lo1 lo2 lobuf 0 eista_dac
vhlo hold_lo 0 1.2
vhlo1 hold_lo lo1 0
vhlo2 hold_lo lo2 0
vhlobuf hold_lo lobuf 0
iref_hi vdd2 iref_hi 10u
rref_hi vdd2 iref_hi 10meg
xdac_hi vdd2 0 iref_hi f0 f1 f2 f3 f4 f5 f6 f7 hi1 hi2 hibuf 0 eista_dac
vhhi hold_hi 0 {vdd-0.6}
vhhi1 hold_hi hi1 0
vhhi2 hold_hi hi2 0
vhhibuf hold_hi hibuf 0

.option method=gear reltol=1e-4

.control
set num_threads=1
compose codes values 0 1 14 31 32 63 64 65 127 128 255
let count = length(codes)
let ib1 = vector(count)
let k = 0

* code sweep
while k < count
  let c = codes[k]
  alterparam code = $&c
  reset
  op
  let a = i(vm1)*1e6
  let b = i(vm2)*1e6
  let const.ib1[k] = a
  echo "ib1_ua_code$&c = $&a"
  echo "ib2_ua_code$&c = $&b"
  if c > 0
    let ratio = a/b
    echo "ib1_ib2_ratio_code$&c = $&ratio"
  end
  if c = 64
    let iref_ua = i(vmr)*1e6
    let ibuf_ua = i(vm3)*1e6
    let idd_dac_ua = -i(vdd)*1e6 - a - b - ibuf_ua
    let mirror_ratio = a/iref_ua
    echo "iref_ua = $&iref_ua"
    echo "mirror_ratio_code64 = $&mirror_ratio"
    echo "ibuf_ua = $&ibuf_ua"
    echo "idd_dac_ua = $&idd_dac_ua"
  end
  if c = 255
    let vpin1 = v(ib1)
    let vpin3 = v(ibuf)
    echo "v_ib1_code255 = $&vpin1"
    echo "v_ibuf = $&vpin3"
    let compliance_ib1_pct = (i(vhhi1) - i(vhlo1))/i(vhlo1)*100
    let compliance_ib2_pct = (i(vhhi2) - i(vhlo2))/i(vhlo2)*100
    let compliance_ibuf_pct = (i(vhhibuf) - i(vhlobuf))/i(vhlobuf)*100
    echo "compliance_ib1_pct = $&compliance_ib1_pct"
    echo "compliance_ib2_pct = $&compliance_ib2_pct"
    echo "compliance_ibuf_pct = $&compliance_ibuf_pct"
  end
  let k = k + 1
end

* systematic step error against the end-point lsb
let ib1 = const.ib1
let lsb = ib1[10]/255
let dnl32_pct = (ib1[4] - ib1[3] - lsb)/ib1[4]*100
let dnl64_pct = (ib1[6] - ib1[5] - lsb)/ib1[6]*100
let dnl128_pct = (ib1[9] - ib1[8] - lsb)/ib1[9]*100
echo "lsb_ua = $&lsb"
echo "dnl32_pct = $&dnl32_pct"
echo "dnl64_pct = $&dnl64_pct"
echo "dnl128_pct = $&dnl128_pct"
.endc
.end
