eista bias dac steps over the used codes, each output into a conveyor's bias diode
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* reference current as the pin receives it
iref vdd rin 10u
rref vdd rin 10meg
vref rin iref 0

* code pins through 1 kohm, set by alter
vb0 code0 0 0
vb1 code1 0 0
vb2 code2 0 0
vb3 code3 0 0
vb4 code4 0 0
vb5 code5 0 0
vb6 code6 0 0
vb7 code7 0 0
rb0 code0 b0 1k
rb1 code1 b1 1k
rb2 code2 b2 1k
rb3 code3 b3 1k
rb4 code4 b4 1k
rb5 code5 b5 1k
rb6 code6 b6 1k
rb7 code7 b7 1k

xdut vdd 0 iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf 0 eista_dac

* each conveyor's ib pin is the diode of its pmos bias mirror, the buffer's ib pin its load diode
vout1 diode1 ib1 0
xdiode1 diode1 diode1 vdd vdd sg13_hv_pmos w=200u l=1u ng=10 m=1 as=44p ad=38p ps=244.4u pd=203.8u
vout2 diode2 ib2 0
xdiode2 diode2 diode2 vdd vdd sg13_hv_pmos w=200u l=1u ng=10 m=1 as=44p ad=38p ps=244.4u pd=203.8u
vbuf diode3 ibuf 0
xdiode3 diode3 diode3 vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.control
let first = 14
let last = 255
let count = last - first + 1
let codes = vector(count)
let reference = vector(count)
let output1 = vector(count)
let output2 = vector(count)
let supply = vector(1)
op
let const.supply[0] = v(vdd)
destroy
let k = 0
while k < count
  let code = first + k
  let rest = code
  let bit = 0
  while bit < 8
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vb$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let const.codes[k] = code
  let const.reference[k] = i(vref)
  let const.output1[k] = i(vout1)
  let const.output2[k] = i(vout2)
  destroy
  let k = k + 1
end
setplot const
setscale codes
set wr_singlescale
wrdata dac.txt reference output1 output2
.endc
.end
