* eista: filter core, reference, bias DAC, signal ground and output buffer

.subckt eista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd

xcore vdd vss in b ib1 ib2 pd eista_core
xref vdd vss iref refsel pd idac eista_ref
xdac vdd vss idac b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf pd eista_dac
xvcm vdd vss vcm pd eista_vcm
xbuffer vdd vss b out ibuf pd eista_buffer

* estimated wiring between the blocks
xwire_ib1 ib1 vss cparasitic c=20f
xwire_ib2 ib2 vss cparasitic c=20f
xwire_ibuf ibuf vss cparasitic c=20f
xwire_idac idac vss cparasitic c=20f
xwire_out out vss cparasitic c=20f

.ends eista
