eista input levels of the code, refsel and pd pins at code 64
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0
* the iref pin fed from 2 V through 100 kohm for the refsel and pd sweeps, left open until then
vpin pin_source 0 dc 2
rpin pin_source iref 1e12
.save v(vdd) i(vdd) i(vpin) i(vrefsel) i(vpd) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7)

.control
op
let top = v(vdd)
set top = "$&top"
destroy all

* each code pin swept alone from vss to vdd, the rest held at code 64, against the supply current
foreach pin vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7
  dc $pin 0 $top 10m
  let supply = -i(vdd)
  let pin_current = -i($pin)
  wrdata pin_{$pin}.txt supply pin_current
  destroy all
end

* refsel and pd gate the pass device of the iref pin, so their sweeps read the current into the pin.
* The 10 uA source is replaced by a resistive feed because it would push the opened pin above vdd.
alter @ireference[dc] = 0
alter @rpin[resistance] = 100k
foreach pin vrefsel vpd
  dc $pin 0 $top 10m
  let feed = -i(vpin)
  let pin_current = -i($pin)
  wrdata pin_{$pin}.txt feed pin_current
  destroy all
end
.endc
.end
