eista recovery from power-up and from code steps
.include ../lib/leaves.inc
.include ../../spice/eista.spice
.option method=gear reltol=1e-4

* supply ramp, then the code from 64 to 255, to 14 and back to 64
.param ramp=10u edge=10n
.param step1=30u step2=45u step3=60u stop=75u
.csparam ramp={ramp} step1={step1} step2={step2} step3={step3} stop={stop}
.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

* the reference and every high code pin come up with the supply
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ireference vdd iref pwl(0 0 {ramp} 10u)
rreference vdd iref 10meg

.subckt code_pin pin n=0
vlevel level 0 pwl(0 0 {ramp} {vdd*bit(64, n)} {step1} {vdd*bit(64, n)} {step1+edge} {vdd*bit(255, n)}
+ {step2} {vdd*bit(255, n)} {step2+edge} {vdd*bit(14, n)} {step3} {vdd*bit(14, n)} {step3+edge} {vdd*bit(64, n)})
rseries level pin 1k
.ends code_pin
xpin0 b0 code_pin n=0
xpin1 b1 code_pin n=1
xpin2 b2 code_pin n=2
xpin3 b3 code_pin n=3
xpin4 b4 code_pin n=4
xpin5 b5 code_pin n=5
xpin6 b6 code_pin n=6
xpin7 b7 code_pin n=7

* input held at vcm, ADC load
vin source vcm dc 0
rsource source in 1k
cload out 0 2p
* mode pins low: refsel and pd through 1 kohm
rrefsel refsel 0 1k
rpd pd 0 1k
xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista
.save v(out)

.control
tran 10n $&stop 0 10n

* a step whose last 5 us leave 1 mV of its final level voids the run, because the window
* would cut its settling short
compose starts values $&ramp $&step1 $&step2 $&step3
compose ends values $&step1 $&step2 $&step3 $&stop
let index = 0
foreach name powerup code_64_255 code_255_14 code_14_64
  let start = starts[index]
  let end = ends[index]
  let quiet = end - 5u
  let index = index + 1
  meas tran final avg v(out) from=$&quiet to=$&end
  let deviation = abs(v(out) - final)
  meas tran peak max deviation from=$&start to=$&end
  meas tran tail max deviation from=$&quiet to=$&end
  if tail >= 1m
    echo "error: out is not within 1 mV of its final level for the last 5 us of $name"
  else
    if peak > 1m
      meas tran leaves when deviation=1m cross=last from=$&start to=$&end
      let settle = (leaves - start) * 1e6
    else
      let settle = 0
    end
    let excursion = peak * 1e3
    echo "{$name}_settle_us = $&settle"
    echo "{$name}_excursion_mv = $&excursion"
  end
end
.endc
.end
