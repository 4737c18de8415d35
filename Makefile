PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
CELLS := eista_cccii eista_dac eista_vcm eista_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 with no netlist where HOME lacks .xschem, so it gets a home of its own
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists check clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# block testbench, one run folder per cell
block-%: build/netlist/%.spice
	@mkdir -p build/run/$*
	cp $(KIT)/ngspice/.spiceinit build/run/$*/
	cd build/run/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp | tee $*.log

clean:
	rm -rf build
