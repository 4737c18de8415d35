PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
CELLS := eista_cccii eista_dac eista_vcm eista_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 with no netlist where HOME lacks .xschem, so it gets a home of its own
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

SPICEINIT := { cat $(KIT)/ngspice/.spiceinit; echo 'set num_threads=1'; }

.PHONY: all netlists sim calibrate check clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: sim

netlists: $(NETLISTS)

# the filter at typical, outside signoff
sim: netlists
	@mkdir -p build/run/ac
	$(SPICEINIT) > build/run/ac/.spiceinit
	cd build/run/ac && ngspice -b $(CURDIR)/benches/ac.sp > ac.log 2>&1
	@grep -E '^(f0_hz|q|passband_gain_db|f3db_hz) +=' build/run/ac/ac.log

# constants of the trim procedure, committed with their output
calibrate: netlists
	@mkdir -p build/run/calibrate
	$(SPICEINIT) > build/run/calibrate/.spiceinit
	python3 -m eista.calibrate build/run/calibrate > build/run/calibrate/constants.py
	mv build/run/calibrate/constants.py eista/constants.py

check: netlists
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# block testbench, one run folder per cell
block-%: build/netlist/%.spice
	@mkdir -p build/run/$*
	$(SPICEINIT) > build/run/$*/.spiceinit
	cd build/run/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp | tee $*.log

clean:
	rm -rf build
