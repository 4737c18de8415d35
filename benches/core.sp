eista core alone at the nominal bias, driven through 1 kohm and loaded by the output buffer
.include ../build/netlist/eista_buffer.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vin source mid dc 0 ac 1
rsource source in 1k

* 10 uA out of each bias pin, as the dac sinks at code 64
ibias1 ib1 0 10u
ibias2 ib2 0 10u
xdut vdd 0 in b ib1 ib2 0 eista_core

* output buffer with its own sink, and the adc load
ibuffer ibuf 0 10u
xbuffer vdd 0 b out ibuf 0 eista_buffer
cload out 0 2p

.save v(b) v(source) v(mid)
.control
ac dec 100 1k 10meg
let response = v(b) / (v(source) - v(mid))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac f0_hz when phase=-90
meas ac gain_low find gain at=10k
meas ac gain_f0 find gain at=f0_hz
let q = gain_f0 / gain_low
print q
.endc
.end
