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

.PHONY: all netlists sim headroom drift calibrate check clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: sim

netlists: $(NETLISTS)

# the filter at typical, outside signoff
sim: netlists
	@mkdir -p build/run/ac
	$(SPICEINIT) > build/run/ac/.spiceinit
	cd build/run/ac && ngspice -b $(CURDIR)/benches/ac.sp > ac.log 2>&1
	@grep -E '^(f0_hz|q|passband_gain_db|f3db_hz) +=' build/run/ac/ac.log

# full scale at 3.0 V with in at vcm -/+ 0.1 V, recorded in doc/headroom.txt
HEADROOM_CORNERS := slow_cold:-40 slow_hot:85
headroom: netlists
	@rm -f build/run/headroom.txt
	@for corner in $(HEADROOM_CORNERS); do \
	  name=$${corner%%:*}; temp=$${corner##*:}; folder=build/run/headroom/$$name; mkdir -p $$folder; \
	  $(SPICEINIT) > $$folder/.spiceinit; \
	  limit=$$(python3 -c "print(f'{4 * 8.617e-5 * ($$temp + 273.15) + 0.05:.4f}')"); \
	  printf '%s\n' "* $$name" ".lib cornerMOShv.lib mos_ss" ".lib cornerRES.lib res_wcs" ".lib cornerCAP.lib cap_wcs" \
	    ".temp $$temp" ".param vdd=3.0" ".include ../../../../build/netlist/eista_cccii.spice" \
	    ".include ../../../../build/netlist/eista_dac.spice" ".include ../../../../build/netlist/eista_vcm.spice" \
	    ".include ../../../../build/netlist/eista_buffer.spice" ".control" "set tail_limit = $$limit" ".endc" \
	    ".include ../../../../benches/headroom.sp" > $$folder/run.sp; \
	  (cd $$folder && ngspice -b run.sp > run.log 2>&1); \
	  grep -q '_margin_high' $$folder/run.log || { echo "headroom run failed at $$name" >&2; exit 1; }; \
	  grep -E '^x[12]_' $$folder/run.log | sed "s/^/$$name /" >> build/run/headroom.txt; \
	done
	{ echo "# written by make headroom: corner, device, vds less vdsat (less 0.1 V for mirrors, less 4 UT + 50 mV for tails), in at vcm -/+ 0.1 V"; \
	  sort -k4 -g build/run/headroom.txt; } > doc/headroom.txt
	@head -6 doc/headroom.txt

# f0 at the nominal code over temperature, recorded in doc/drift.txt
drift: netlists
	# the untrimmed row holds at 27 C alone, so signoff's verdict on the other temperatures is not wanted here
	signoff sim signoff/eista.toml ac --corner typ --at temp=-40,0,27,55,85 > build/drift.log || true
	{ echo "# written by make drift: ac bench at code 64, typical process, 3.3 V, schematic"; \
	  grep -E '^ac typ' build/drift.log | sed -E 's/^ac typ temp=([-0-9.]+): f0_hz=([^,]+),.*/temp_c = \1  f0_hz = \2/'; } > doc/drift.txt
	@test $$(grep -c f0_hz doc/drift.txt) -eq 5
	cat doc/drift.txt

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
