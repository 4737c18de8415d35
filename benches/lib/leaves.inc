* typical corner, the leaf netlists and the schematic core, for runs outside signoff, which supplies them itself
.include typical.inc
.include ../../build/netlist/eista_cccii.spice
.include ../../build/netlist/eista_dac.spice
.include ../../build/netlist/eista_vcm.spice
.include ../../build/netlist/eista_buffer.spice
.include ../../build/netlist/eista_ref.spice
.include ../../spice/eista_core.spice
