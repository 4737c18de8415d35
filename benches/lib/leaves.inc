* typical corner and the leaf netlists, for runs outside signoff, which supplies all three itself
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../build/netlist/eista_cccii.spice
.include ../../build/netlist/eista_dac.spice
.include ../../build/netlist/eista_vcm.spice
.include ../../build/netlist/eista_buffer.spice
