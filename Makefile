PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
CELLS := eista_cccii eista_dac eista_vcm eista_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/lvs/eista_cccii.spice
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc

# xschem exits 1 with no netlist where HOME lacks .xschem, so it gets a home of its own
XSCHEM_RUN = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory$(1)'
XSCHEM := $(call XSCHEM_RUN)

SPICEINIT := { cat $(KIT)/ngspice/.spiceinit; echo 'set num_threads=1'; }

.PHONY: all netlists layout layout-png sim headroom drift calibrate crossings check clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: sim

netlists: $(NETLISTS)

# the drawn core, remade every time because a planted fault patches its script
layout:
	@rm -rf build/gds; mkdir -p build/gds
	cd build/gds && $(MAGIC) ../../layout/eista_core.tcl > magic.log 2>&1
	@test -s build/gds/eista_core.gds || { tail -20 build/gds/magic.log >&2; exit 1; }

# picture of the drawn core for the README, committed
layout-png: layout
	python3 layout/plot_core.py build/gds/eista_core.gds doc/eista_core.png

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

# constants of the trim procedure from the extracted core, committed with their output
calibrate: netlists layout
	@mkdir -p build/run/calibrate
	signoff extract signoff/eista_core.toml eista_core
	$(SPICEINIT) > build/run/calibrate/.spiceinit
	python3 -m eista.calibrate build/run/calibrate build/extracted/eista_core.spice > build/run/calibrate/constants.py
	mv build/run/calibrate/constants.py eista/constants.py

# each block's shortest bench at the crossings that the sign-off corners leave out, recorded in doc/crossings.txt
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_fastrc_cold ss_fastrc_hot ff_slowrc_cold ff_slowrc_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := cccii dac vcm buffer core
crossings: netlists layout
	@mkdir -p build/run/crossings; rm -f build/run/crossings/record.txt
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  log=build/signoff/eista_crossings.sim.$$bench/spec/$$bench/$$corner/run.log; \
	  if signoff sim benches/crossings/eista_crossings.toml $$bench --corner $$corner > build/run/crossings/$$bench.$$corner.txt 2>&1; \
	  then grep -E '^[a-z_0-9]+ += ' $$log | sed "s/^/$$bench $$corner /" >> build/run/crossings/record.txt; \
	  else echo "$$bench $$corner failed: $$(tail -1 build/run/crossings/$$bench.$$corner.txt)" >> build/run/crossings/record.txt; fi; \
	done; done
	{ echo "# written by make crossings: bench, crossing, figure = value (core: extracted core, others: schematic)"; \
	  cat build/run/crossings/record.txt; } > doc/crossings.txt
	@grep -c ' = ' doc/crossings.txt
	@! grep -q ' failed: ' doc/crossings.txt

check: netlists layout
	python3 -m pytest -q tests
	python3 layout/check_rules.py build/gds/eista_core.gds --top eista_core
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# the conveyor as LVS compares it, without its estimated wire loads
build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs build/home/.xschem
	$(call XSCHEM_RUN,; set lvs_ignore 1) -o build/lvs $<
	@test -s $@
	@! grep -q cparasitic $@

# block testbench, one run folder per cell
block-%: build/netlist/%.spice
	@mkdir -p build/run/$*
	$(SPICEINIT) > build/run/$*/.spiceinit
	cd build/run/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp | tee $*.log

clean:
	rm -rf build
