* the filter as the chip uses it
.include ../../spice/eista.spice
.option method=gear reltol=1e-4

.include code.inc

vdd vdd 0 {vdd}

* reference current, fed from the supply
ireference vdd iref 10u
rreference vdd iref 10meg

* source impedance and ADC sampling load
rsource source in 1k
cload out 0 2p

xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 eista
