eista start-up from the supply ramp and wake-up from power-down, reference on
.include lib/leaves.inc
.include ../spice/eista.spice
.option method=gear reltol=1e-4 itl1=1000

.param code=64 ramp=10u edge=10n
.param pd_rise=55u pd_fall=65u stop=110u
.csparam ramp={ramp} pd_rise={pd_rise} pd_fall={pd_fall} stop={stop}
.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

* supply ramp, every pin through 1 kohm at a CMOS level referred to vdd
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.subckt level_pin pin vdd high=0
bdrive drive 0 v={high}*v(vdd)
rseries drive pin 1k
.ends level_pin
xpin0 b0 vdd level_pin high={bit(code, 0)}
xpin1 b1 vdd level_pin high={bit(code, 1)}
xpin2 b2 vdd level_pin high={bit(code, 2)}
xpin3 b3 vdd level_pin high={bit(code, 3)}
xpin4 b4 vdd level_pin high={bit(code, 4)}
xpin5 b5 vdd level_pin high={bit(code, 5)}
xpin6 b6 vdd level_pin high={bit(code, 6)}
xpin7 b7 vdd level_pin high={bit(code, 7)}
xrefsel refsel vdd level_pin high=1

* pd pulse after the ramp, 10 ns edges
vpd pd_level 0 dc 0 pwl(0 0 {pd_rise} 0 {pd_rise+edge} {vdd} {pd_fall} {vdd} {pd_fall+edge} 0)
rpd pd_level pd 1k

* iref pin undriven with refsel high, input held at vcm, ADC load
vin source vcm dc 0
rsource source in 1k
cload out 0 2p
xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista

* the running operating point: the reference's gates start near their running values
.nodeset v(xdut.xref.gp)={vdd-1.3} v(xdut.xref.gn)=0.85
.save v(out)

.control
op
let expected = v(out)
set expected = "$&expected"
echo "out_expected_v = $expected"

* from zero volts, because an operating point could pick either state of the reference. The run goes
* 100 ns past stop, because stop printed for the last window's end can round above the run's own end
let run_end = stop + 100e-9
tran 10n $&run_end 0 10n uic
let deviation = abs(v(out) - $expected)

* last time outside 5 mV in each window. A window that ends outside the band prints its
* whole length, which lies past the limit
compose starts values $&ramp $&pd_fall
compose ends values $&pd_rise $&stop
let index = 0
foreach name powerup wakeup
  let start = starts[index]
  let end = ends[index]
  let index = index + 1
  meas tran peak max deviation from=$&start to=$&end
  meas tran last find deviation at=$&end
  if last >= 5m
    let settle = (end - start) * 1e6
  else
    if peak >= 5m
      meas tran leaves when deviation=5m cross=last from=$&start to=$&end
      let settle = (leaves - start) * 1e6
    else
      let settle = 0
    end
  end
  echo "{$name}_us = $&settle"
  echo "settle_us = $&settle"
end
.endc
.end
