.option method=gear reltol=1e-4 itl1=1000

.include code.inc
.include mode.inc

vdd vdd 0 {vdd}

* reference current, fed from the supply. With refsel high the pin is left undriven,
* because the source would push an open pin above vdd
.param iref_drive={1-refsel}
ireference vdd iref {10u*iref_drive}
rreference vdd iref 10meg

* source impedance and ADC sampling load
rsource source in 1k
cload out 0 2p

xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista
