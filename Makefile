PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
CELLS := eista_cccii eista_dac eista_vcm eista_buffer eista_ref
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/lvs/%.spice) build/lvs/eista.spice
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc

# xschem exits 1 with no netlist where HOME lacks .xschem, so it gets a home of its own
XSCHEM_RUN = HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory$(1)'
XSCHEM := $(call XSCHEM_RUN)

SPICEINIT := { cat $(KIT)/ngspice/.spiceinit; echo 'set num_threads=1'; }

.PHONY: all netlists layout view view-params lef layout-png plots record-plots sim headroom drift supply-links one-trim calibrate model-codes trim-mismatch crossings psrr offset recovery reference thd-amplitude sampled-trim interface mutations check clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: sim

netlists: $(NETLISTS)

# the drawn leaves, each script in a folder of its own, remade every time because a planted fault patches a script
LEAVES := eista_core eista_dac eista_ref eista_vcm eista_buffer
DRAWN = $(foreach leaf,$(LEAVES),$(if $(wildcard layout/$(leaf).tcl),$(leaf)))
LAYOUT_JOBS := 4
layout:
	@rm -rf build/gds; mkdir -p build/gds
	@echo $(DRAWN) | tr ' ' '\n' | xargs -P $(LAYOUT_JOBS) -I{} sh -c \
	  'mkdir -p build/gds/{} && cd build/gds/{} && $(MAGIC) ../../../layout/{}.tcl > magic.log 2>&1; test -s {}.gds && cp {}.gds ..'
	@for leaf in $(DRAWN); do test -s build/gds/$$leaf.gds || { tail -20 build/gds/$$leaf/magic.log >&2; echo "layout: $$leaf.gds not written" >&2; exit 1; }; done
	@mkdir -p build/gds/eista && cd build/gds/eista && $(MAGIC) ../../../layout/eista.tcl > magic.log 2>&1; \
	  test -s eista.gds && test -s eista.lef || { tail -20 magic.log >&2; echo "layout: the macro's eista.gds or eista.lef not written" >&2; exit 1; }
	@sed -i '1i # written by Magic from layout/eista.tcl (make layout, copied by make lef)' build/gds/eista/eista.lef
	cp build/gds/eista/eista.gds build/gds/eista/eista.lef build/gds/

# the macro's abstract, committed
lef: layout
	@mkdir -p lef
	cp build/gds/eista.lef lef/eista.lef

# pictures of the drawn core and of the macro for the README, committed
layout-png: layout
	python3 layout/plot_layout.py build/gds/eista_core.gds doc/eista_core.png
	python3 layout/plot_layout.py build/gds/eista.gds doc/eista.png 900 600

# datasheet plots in doc/ from the datasheet benches, the core picture among them, committed
plots: netlists layout
	signoff sim $(DATASHEET) response --corner typ -j 1
	signoff sim $(DATASHEET) step --corner typ -j 1
	signoff sim $(DATASHEET) thd --corner typ -j 1
	signoff sim $(DATASHEET) noise_density --corner typ,slow_hot -j 1
	python3 benches/datasheet/plot.py --layout build/gds/eista_core.gds --into doc --commit $$(git rev-parse --short HEAD) \
	  $(DATASHEET_RUNS).response/spec/response/typ $(DATASHEET_RUNS).step/spec/step/typ $(DATASHEET_RUNS).thd/spec/thd/typ \
	  $(DATASHEET_RUNS).noise_density/spec/noise_density/typ $(DATASHEET_RUNS).noise_density/spec/noise_density/slow_hot

# plots of f0 against code and of drift from their records in doc/, committed
record-plots:
	python3 benches/datasheet/plot_records.py --into doc

# the filter at typical, outside signoff
sim: netlists
	@mkdir -p build/run/ac
	$(SPICEINIT) > build/run/ac/.spiceinit
	cd build/run/ac && ngspice -b $(CURDIR)/benches/ac.sp > ac.log 2>&1
	@grep -E '^(f0_hz|q|passband_gain_db|f3db_hz) +=' build/run/ac/ac.log

# full scale at 3.0 V with in at vcm -/+ 0.1 V, iref from the pin and from the reference, recorded in doc/headroom.txt
# name:process:temperature:passives, the five corners and the crossings that differ at 3.0 V;
# ss_fastrc_hot is the crossing where the reference's current is highest
HEADROOM_CORNERS := typ:tt:27:typ slow_cold:ss:-40:wcs slow_hot:ss:85:wcs fast_cold:ff:-40:bcs fast_hot:ff:85:bcs \
	ss_fastrc_cold:ss:-40:bcs ss_fastrc_hot:ss:85:bcs ff_slowrc_cold:ff:-40:wcs ff_slowrc_hot:ff:85:wcs \
	sf_cold:sf:-40:typ sf_hot:sf:85:typ fs_cold:fs:-40:typ fs_hot:fs:85:typ
HEADROOM_MODES := 0 1
HEADROOM_CELLS := eista_cccii eista_dac eista_vcm eista_buffer eista_ref
HEADROOM_MARGINS := 60
HEADROOM_JOBS := 4
# a DAC input below this means the reference stayed in its zero-current state, where every margin looks wide
HEADROOM_INPUT_UA := 5
headroom: netlists
	@rm -rf build/run/headroom; mkdir -p build/run/headroom
	@for refsel in $(HEADROOM_MODES); do for corner in $(HEADROOM_CORNERS); do \
	  name=$${corner%%:*}; rest=$${corner#*:}; process=$${rest%%:*}; rest=$${rest#*:}; temp=$${rest%%:*}; passives=$${rest##*:}; \
	  folder=build/run/headroom/refsel$${refsel}_$$name; mkdir -p $$folder; \
	  $(SPICEINIT) > $$folder/.spiceinit; \
	  limit=$$(python3 -c "print(f'{4 * 8.617e-5 * ($$temp + 273.15) + 0.05:.4f}')"); \
	  { printf '%s\n' "* headroom $$name refsel=$$refsel" ".lib cornerMOShv.lib mos_$$process" ".lib cornerRES.lib res_$$passives" \
	      ".lib cornerCAP.lib cap_$$passives" ".temp $$temp" ".param vdd=3.0"; \
	    for cell in $(HEADROOM_CELLS); do echo ".include ../../../../build/netlist/$$cell.spice"; done; \
	    printf '%s\n' ".include ../../../../spice/eista_core.spice" ".control" "set tail_limit = $$limit" ".endc" \
	      ".include ../../../../benches/headroom.sp" ".param refsel=$$refsel"; } > $$folder/run.sp; \
	  echo $$folder >> build/run/headroom/folders.txt; \
	done; done
	@xargs -P $(HEADROOM_JOBS) -I{} sh -c 'cd {} && { ngspice -b run.sp > run.log 2>&1; echo $$? > status; }' < build/run/headroom/folders.txt
	@for refsel in $(HEADROOM_MODES); do for corner in $(HEADROOM_CORNERS); do \
	  name=$${corner%%:*}; folder=build/run/headroom/refsel$${refsel}_$$name; status=$$(cat $$folder/status 2>/dev/null || echo missing); \
	  awk -v run="refsel=$$refsel $$name" -v path=$$folder/run.log -v status=$$status -v expected=$(HEADROOM_MARGINS) \
	      -v floor=$(HEADROOM_INPUT_UA) -v inputs=build/run/headroom/inputs.txt \
	    'function number(text) { return text ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/ } \
	    $$2 == "=" && $$1 ~ /^x[12]_/ { if (number($$3)) margin[++count] = run " " $$1 " = " $$3; else garbled++ } \
	    $$2 == "=" && $$1 ~ /^dac_input_ua_/ { side = substr($$1, 14); input[side] = $$3; if (!number($$3)) garbled++ } \
	    $$2 == "=" && $$1 == "highest_code_with_tail_margin" { code = $$3; if (code !~ /^[0-9]+$$/) garbled++ } \
	    $$2 == "=" && $$1 == "f0_at_highest_code_hz" { f0 = $$3; if (!number(f0)) garbled++ } \
	    END { why = status != "0" ? "ngspice exited " status : count != expected ? count + 0 " of " expected " margins printed" : \
	        garbled ? garbled " figures not numbers" : !("low" in input && "high" in input) ? "no DAC input current printed" : \
	        code == "" || f0 == "" ? "no highest code or its f0 printed" : \
	        input["low"] < floor || input["high"] < floor ? "DAC input " input["low"] " and " input["high"] " uA, below " floor : ""; \
	      if (why != "") { print run " failed: " why ", see " path; exit } \
	      printf "%s %.2f %.2f %d %.4g\n", run, input["low"], input["high"], code, f0 / 1e6 >> inputs; \
	      for (i = 1; i <= count; i++) print margin[i] }' $$folder/run.log >> build/run/headroom/record.txt; \
	done; done
	@{ echo "# written by make headroom at commit $$(git rev-parse --short HEAD): full-scale code 255 at 3.0 V with in held at vcm -/+ 0.1 V, at $$(echo $(HEADROOM_CORNERS) | sed 's/:\([a-z]*\):\([-0-9]*\):\([a-z]*\)/ (\1 transistors, \2 C, \3 resistors and capacitors)/g; s/) /), /g')"; \
	  echo "# refsel=0: the iref pin feeds the DAC with 10 uA; refsel=1: the reference feeds the DAC and the iref pin is left undriven"; \
	  echo "# schematic core (spice/eista_core.spice on build/netlist/eista_cccii.spice) with the schematic reference, DAC, divider and buffer (build/netlist/eista_ref.spice, eista_dac.spice, eista_vcm.spice, eista_buffer.spice)"; \
	  echo "# margin in V: vds less vdsat less 0.1 V for mirrors and pair devices, and for tails vds less vdsat and vds less 4 UT + 50 mV (_limit); a negative margin is marked lost and fails the target, as does a failed run"; \
	  echo "# current into the DAC in uA with in at vcm - 0.1 V and + 0.1 V, the highest code at which every tail keeps vds above 4 UT + 50 mV at both, and f0 in MHz at that code with in at vcm:"; \
	  sed 's/^/#   /' build/run/headroom/inputs.txt 2>/dev/null; \
	  python3 -m eista.headroom build/run/headroom/record.txt $(HEADROOM_MODES); \
	  grep ' failed: ' build/run/headroom/record.txt; \
	  echo "# mode corner device = margin"; \
	  grep ' = ' build/run/headroom/record.txt | sort -k5 -g | awk '{ print $$0 ($$5 < 0 ? " lost" : "") }'; } > doc/headroom.txt
	@grep -E '^# smallest| failed: | lost$$' doc/headroom.txt
	@! grep -qE ' failed: | lost$$' doc/headroom.txt

# f0 at the nominal code and after one trim against temperature and supply, in both modes, filter and model
# side by side, recorded in doc/drift.txt
DRIFT_TEMPS := -40,0,20,27,35,55,85
DRIFT_SUPPLIES := 3.0,3.3,3.6
DRIFT_MODES := 0,1
DRIFT_RUNS := build/signoff/drift
drift: netlists layout
	@rm -rf $(DRIFT_RUNS); mkdir -p $(DRIFT_RUNS)
	@# each bench's own rows are judged at every point, and a miss must stand in the record, not stop it
	signoff sim signoff/eista.toml ac --corner typ --at refsel=$(DRIFT_MODES) --at temp=$(DRIFT_TEMPS) -j 2 \
	  --out $(DRIFT_RUNS)/ac_temp > $(DRIFT_RUNS)/ac_temp.log 2>&1 || true
	signoff sim signoff/eista.toml ac --corner typ --at refsel=$(DRIFT_MODES) --at vdd=$(DRIFT_SUPPLIES) -j 2 \
	  --out $(DRIFT_RUNS)/ac_vdd > $(DRIFT_RUNS)/ac_vdd.log 2>&1 || true
	signoff sim $(DATASHEET) model_drift --corner typ --at refsel=$(DRIFT_MODES) --at temp=$(DRIFT_TEMPS) -j 2 \
	  --out $(DRIFT_RUNS)/model_temp > $(DRIFT_RUNS)/model_temp.log 2>&1 || true
	signoff sim $(DATASHEET) model_drift --corner typ --at refsel=$(DRIFT_MODES) --at vdd=$(DRIFT_SUPPLIES) -j 2 \
	  --out $(DRIFT_RUNS)/model_vdd > $(DRIFT_RUNS)/model_vdd.log 2>&1 || true
	@{ echo "# written by make drift at commit $$(git rev-parse --short HEAD): typical process, at $(DRIFT_TEMPS) C and 3.3 V (temp rows) and at $(DRIFT_SUPPLIES) V and 27 C (vdd rows), extracted leaves"; \
	  echo "# refsel=0: the iref pin feeds the DAC with 10 uA; refsel=1: the reference feeds the DAC and the iref pin is left undriven"; \
	  echo "# f0_hz: f0 at code 64, bench ac of signoff/eista.toml, the -90 degree crossing at node b; change_pct: against the row of the same mode at 27 C (temp rows) or 3.3 V (vdd rows)"; \
	  echo "# f0_model_hz: bench model_drift of $(DATASHEET), the model at code 64 fed by the blocks alone at the same mode, temperature and supply (with refsel=1 the DAC takes the reference's current from the reference's own block simulation);"; \
	  echo "#   f0_error_pct: the model against that bench's own filter run, whose f0 must equal f0_hz within 0.05%"; \
	  echo "# trim_code_model: the code whose model f0 lies nearest 1 MHz at 27 C and 3.3 V in that mode; one_trim_model_pct and one_trim_sim_pct: f0 with that code at the row's temperature and supply, from the model and from the filter, in % from 1 MHz"; \
	  python3 -m eista.drift --ac-temp $(DRIFT_RUNS)/ac_temp --ac-vdd $(DRIFT_RUNS)/ac_vdd \
	    --model-temp $(DRIFT_RUNS)/model_temp --model-vdd $(DRIFT_RUNS)/model_vdd \
	    --modes $(DRIFT_MODES) --temps=$(DRIFT_TEMPS) --supplies $(DRIFT_SUPPLIES); } > doc/drift.txt; \
	status=$$?; cat doc/drift.txt; exit $$status

# one trim at 27 C and 3.3 V with refsel high, then f0 at each end of the temperature and supply ranges, recorded in doc/one_trim.txt
ONE_TRIM_CORNERS := typ,slow_cold,fast_cold
ONE_TRIM_TEMPS := -40,27,85
ONE_TRIM_SUPPLIES := 3.0,3.6
ONE_TRIM_RUNS := build/signoff/one_trim
one-trim: netlists layout
	@rm -rf $(ONE_TRIM_RUNS); mkdir -p $(ONE_TRIM_RUNS)
	@# the run's own rows (f0_supply among them) are judged at every point, and a miss must stand in the record, not stop it
	signoff sim signoff/eista.toml supply --corner $(ONE_TRIM_CORNERS) --at temp=$(ONE_TRIM_TEMPS) --at vdd=$(ONE_TRIM_SUPPLIES) -j 4 \
	  --out $(ONE_TRIM_RUNS)/supply > $(ONE_TRIM_RUNS)/supply.log 2>&1 || true
	@{ echo "# written by make one-trim at commit $$(git rev-parse --short HEAD): bench supply of signoff/eista.toml, refsel high, extracted leaves"; \
	  echo "# trimmed once at 27 C and 3.3 V at the corner's process and passives (trim_code), then f0 at that code at temp and vdd (f0_one_trim_supply_hz)"; \
	  echo "# typ: tt, typ passives; slow_cold: ss, wcs passives; fast_cold: ff, bcs passives; the corner's own temperature is replaced by temp"; \
	  echo "# corner temp vdd trim_code f0_3v3_hz f0_one_trim_supply_hz error_pct f0_supply_pct_per_v"; \
	  for corner in $$(echo $(ONE_TRIM_CORNERS) | tr , ' '); do for temp in $$(echo $(ONE_TRIM_TEMPS) | tr , ' '); do \
	    for vdd in $$(echo $(ONE_TRIM_SUPPLIES) | tr , ' '); do \
	      line=$$(grep -E "^supply $$corner (temp=$$temp(\.0)? vdd=$$vdd(\.0)?|vdd=$$vdd(\.0)? temp=$$temp(\.0)?): " $(ONE_TRIM_RUNS)/supply.log); \
	      row=$$(echo "$$line" | tr ',' '\n' | awk -F= '{ gsub(/ /, "", $$1); value[$$1] = $$2 } \
	        END { if (!("f0_one_trim_supply_hz" in value) || !("trim_code" in value)) exit 1; \
	          printf "%d %.6g %.6g %+.2f %.3f", value["trim_code"], value["f0_3v3_hz"], value["f0_one_trim_supply_hz"], \
	            (value["f0_one_trim_supply_hz"] / 1e6 - 1) * 100, value["f0_supply_pct_per_v"] }'); \
	      if test -n "$$row"; then echo "$$corner $$temp $$vdd $$row"; else echo "$$corner $$temp $$vdd failed: no figures in $(ONE_TRIM_RUNS)/supply.log"; fi; \
	  done; done; done; } > doc/one_trim.txt
	@cat doc/one_trim.txt
	@! grep -q ' failed: ' doc/one_trim.txt

# f0's supply coefficient at code 64 split by link, refsel high, schematic core, recorded in doc/supply_links.txt
LINK_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot
supply-links: netlists
	@rm -rf build/run/links; mkdir -p build/run/links
	@$(SPICEINIT) > build/run/links/.spiceinit
	@{ echo "# written by make supply-links at commit $$(git rev-parse --short HEAD): f0 at code 64 against vdd, (f0(3.6 V) - f0(3.0 V)) / 0.6 V relative to f0 at 3.3 V, in %/V, refsel high"; \
	  echo "# schematic core (spice/eista_core.spice on build/netlist/eista_cccii.spice) with the schematic reference, DAC, divider and buffer"; \
	  echo "# each link is made ideal in turn, in the order of the rows, and its share is the coefficient before less the coefficient after"; \
	  python3 -m eista.links build/run/links --corners $(LINK_CORNERS); } > build/run/links/record.txt; \
	status=$$?; cp build/run/links/record.txt doc/supply_links.txt; cat doc/supply_links.txt; exit $$status

# constants of the trim procedure from the extracted leaves at typ, committed with their output
calibrate: netlists layout
	signoff sim $(DATASHEET) calibrate --corner typ
	cp $(DATASHEET_RUNS).calibrate/spec/calibrate/typ/constants.py eista/constants.py

# the model against the transistors at every used code and corner in both modes, recorded in doc/model_codes.txt
MODEL_CODES_MODES := 0 1
MODEL_CODES_JOBS := 4
MODEL_CODES_RUNS := build/signoff/model_codes
model-codes: netlists layout
	@rm -rf $(MODEL_CODES_RUNS); mkdir -p $(MODEL_CODES_RUNS)
	signoff sim $(DATASHEET) model_codes --corner $$(echo $(DATASHEET_CORNERS) | tr ' ' ,) \
	  --at refsel=$$(echo $(MODEL_CODES_MODES) | tr ' ' ,) -j $(MODEL_CODES_JOBS) --out $(MODEL_CODES_RUNS)/runs \
	  > $(MODEL_CODES_RUNS)/runs.log 2>&1 || true
	@{ echo "# written by make model-codes at commit $$(git rev-parse --short HEAD): bench model_codes of $(DATASHEET) at $(DATASHEET_CORNERS), refsel $(MODEL_CODES_MODES), $(DATASHEET_NETLIST)"; \
	  echo "# f0_model_hz and q_model from the model fed by the blocks alone at that code, corner and mode (with refsel=1 the DAC takes the reference's current from the reference's own block simulation), f0_sim_hz and q_sim from the filter"; \
	  echo "# f0 is the -90 degree crossing of node b against the source and Q the gain there over the gain at 10 kHz, read the same way off the model's response and the filter's"; \
	  echo "# corner refsel code f0_model_hz f0_sim_hz f0_error_pct q_model q_sim q_error_pct"; \
	  for corner in $(DATASHEET_CORNERS); do for mode in $(MODEL_CODES_MODES); do \
	    table=$$(ls $(MODEL_CODES_RUNS)/runs/spec/model_codes/$${corner}_refsel_$$mode*/model_codes.txt 2>/dev/null | head -1); \
	    if test -s "$$table" && grep -qE "^model_codes $$corner refsel=$$mode(\.0)?: [a-z_0-9]+=[-+.0-9]" $(MODEL_CODES_RUNS)/runs.log; \
	    then sed 1d $$table | sed "s/^/$$corner $$mode /"; \
	    else echo "$$corner $$mode failed: $$(grep -m1 "^model_codes $$corner refsel=$$mode" $(MODEL_CODES_RUNS)/runs.log || echo no table)"; fi; \
	  done; done; } > $(MODEL_CODES_RUNS)/record.txt
	@{ sed -n '1,4p' $(MODEL_CODES_RUNS)/record.txt; \
	  echo "# worst errors at each corner and mode: corner refsel code f0_error_pct code q_error_pct"; \
	  awk '!/^#/ && $$3 != "failed:" { key = $$1 " " $$2; \
	      if (!(key in f0) || $$6 + 0 > f0[key] + 0) { f0[key] = $$6; f0code[key] = $$3 } \
	      if (!(key in q) || $$9 + 0 > q[key] + 0) { q[key] = $$9; qcode[key] = $$3 } } \
	    END { for (key in f0) print "# " key, f0code[key], f0[key], qcode[key], q[key] }' $(MODEL_CODES_RUNS)/record.txt | sort; \
	  sed 1,4d $(MODEL_CODES_RUNS)/record.txt; } > doc/model_codes.txt
	@grep '^# [a-z_]* [01] [0-9]' doc/model_codes.txt
	@! grep -q ' failed: ' doc/model_codes.txt

# the trim over fixed-seed mismatch samples at typ, recorded in doc/trim_mismatch.txt
TRIM_SAMPLES := 100
trim-mismatch: netlists layout
	@runs=build/signoff/eista.sim.trim/spec/trim; \
	{ echo "# written by make trim-mismatch at commit $$(git rev-parse --short HEAD): bench trim of signoff/eista.toml, $(TRIM_SAMPLES) mismatch samples at typ, extracted leaves"; \
	  echo "# sample seed f0_untrimmed_hz trim_code f0_trimmed_hz q"; \
	  if output=$$(signoff sim signoff/eista.toml trim --corner typ --samples $(TRIM_SAMPLES) -j 3 2>&1); then \
	    for sample in $$(seq $(TRIM_SAMPLES)); do \
	      folder=$$runs/typ_sample_$$sample; \
	      seed=$$(sed -n 's/^\.option seed=\([0-9]*\).*/\1/p' $$folder/header.spice); \
	      row=$$(awk '$$2 == "=" { value[$$1] = $$3 } END { if (!("q" in value) || !("f0_trimmed_hz" in value)) exit 1; \
	        print value["f0_untrimmed_hz"], value["trim_code"], value["f0_trimmed_hz"], value["q"] }' $$folder/command.log); \
	      if test -n "$$seed" && test -n "$$row"; then echo "$$sample $$seed $$row"; else echo "$$sample failed: no seed or figure in $$folder"; fi; \
	    done; \
	  else echo "samples failed: $$(echo "$$output" | grep -m1 '^trim ')"; fi; } > build/trim_mismatch.txt
	@{ cat build/trim_mismatch.txt; \
	  awk '!/^#/ && $$2 != "failed:" { n++; for (i = 3; i <= 6; i++) { sum[i] += $$i; square[i] += $$i * $$i; \
	      if (n == 1 || $$i < low[i]) low[i] = $$i; if (n == 1 || $$i > high[i]) high[i] = $$i } } \
	    END { if (n != $(TRIM_SAMPLES)) { print "statistics failed: " n + 0 " of $(TRIM_SAMPLES) samples"; exit } \
	      split("mean sigma min max", label); \
	      for (row = 1; row <= 4; row++) { line = label[row] " -"; for (i = 3; i <= 6; i++) { \
	        mean = sum[i] / n; value = row == 1 ? mean : row == 2 ? sqrt((square[i] - n * mean * mean) / (n - 1)) : row == 3 ? low[i] : high[i]; \
	        line = line " " sprintf("%.6g", value) } print line } }' build/trim_mismatch.txt; } > doc/trim_mismatch.txt
	@tail -4 doc/trim_mismatch.txt
	@! grep -q ' failed: ' doc/trim_mismatch.txt

# each block's shortest bench at the crossings that the sign-off corners leave out, recorded in doc/crossings.txt
CROSSINGS := ss_cold_3v6 ff_hot_3v6 ss_fastrc_cold ss_fastrc_hot ff_slowrc_cold ff_slowrc_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := cccii dac vcm buffer core ref pd
# pd runs at each level of refsel, and its log gives the way ngspice found the operating point;
# a transient fallback fails the target as a failed run does
CROSSING_PD_MODES := 0 1
crossings: netlists layout
	@mkdir -p build/run/crossings; rm -f build/run/crossings/record.txt
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  if test $$bench = pd; then points="$(CROSSING_PD_MODES:%=refsel=%)"; else points=-; fi; \
	  for point in $$points; do \
	    if test $$point = -; then at=; run=$$corner; folder=$$corner; \
	    else at="--at $$point"; run="$$corner $$point"; folder="$${corner}_$$(echo $$point | tr = _)*"; fi; \
	    output=build/run/crossings/$$bench.$$(echo $$run | tr ' =' '._').txt; \
	    if signoff sim benches/crossings/eista_crossings.toml $$bench --corner $$corner $$at > $$output 2>&1; then \
	      log=$$(echo build/signoff/eista_crossings.sim.$$bench/spec/$$bench/$$folder/run.log); \
	      if ! grep -qE '^[a-z_0-9]+ += ' $$log; then echo "$$bench $$run failed: no figure in $$log" >> build/run/crossings/record.txt; continue; fi; \
	      grep -E '^[a-z_0-9]+ += ' $$log | sed "s/^/$$bench $$run /" >> build/run/crossings/record.txt; \
	      if test $$bench = pd; then \
	        if grep -q 'Transient op started' $$log; then state=transient_fallback; \
	        elif grep -q 'Starting source stepping' $$log; then state=source_stepping; \
	        elif grep -q 'gmin stepping' $$log; then state=gmin_stepping; \
	        else state=newton; fi; \
	        echo "$$bench $$run operating_point = $$state" >> build/run/crossings/record.txt; \
	      fi; \
	    else echo "$$bench $$run failed: $$(grep -m1 "^$$bench " $$output)" >> build/run/crossings/record.txt; fi; \
	  done; \
	done; done
	{ echo "# written by make crossings at commit $$(git rev-parse --short HEAD): bench, crossing, figure = value (core: extracted core, others: schematic)"; \
	  echo "# pd at refsel 0 and 1: operating_point is newton, gmin_stepping or source_stepping where ngspice's dc analysis converged, transient_fallback where only its transient did"; \
	  cat build/run/crossings/record.txt; } > doc/crossings.txt
	@grep -c ' = ' doc/crossings.txt
	@grep -vE '^#' doc/crossings.txt | grep -E ' failed: |transient_fallback' || true
	@! grep -vE '^#' doc/crossings.txt | grep -qE ' failed: |transient_fallback'

# datasheet records in doc/, each bench run corner by corner on the extracted core
DATASHEET := benches/datasheet/eista_datasheet.toml
DATASHEET_RUNS := build/signoff/eista_datasheet.sim
DATASHEET_CORNERS := typ slow_cold slow_hot fast_cold fast_hot
DATASHEET_NETLIST := extracted leaves
DATASHEET_JOBS := 2

# figures $(1) from the logs $(2) in that order, integers as printed and the rest to two decimals;
# exits 1 where a figure is missing
FIGURES = awk -v names='$(1)' 'BEGIN { count = split(names, name) } $$2 == "=" { value[$$1] = $$3 } \
	END { for (i = 1; i <= count; i++) { if (!(name[i] in value)) exit 1; \
	  line = line sprintf(value[name[i]] ~ /^-?[0-9]+$$/ ? " %d" : " %.2f", value[name[i]]) } print substr(line, 2) }' $(2)

# one signoff run of bench $(1) with options $(2), recorded as "$(3) figures $(4) of the logs $(5)" or "$(3) failed: why"
DATASHEET_ROW = if output=$$(signoff sim $(DATASHEET) $(1) $(2) -j $(DATASHEET_JOBS) 2>&1); then \
	  if row=$$($(call FIGURES,$(4),$(5))); then echo "$(3) $$row"; else echo "$(3) failed: a figure is missing from $(5)"; fi; \
	else echo "$(3) failed: $$(echo "$$output" | grep -m1 '^$(1) ')"; fi

# supply rejection at the code nearest 1 MHz, recorded in doc/psrr.txt
PSRR_FIGURES := search_code psrr_10k_db psrr_100k_db psrr_1meg_db
psrr: netlists layout
	@{ echo "# written by make psrr at commit $$(git rev-parse --short HEAD): bench psrr of $(DATASHEET) at $(DATASHEET_CORNERS), $(DATASHEET_NETLIST)"; \
	  echo "# 20 log10 |v(out) - v(vcm)| / |v(vdd)| with 1 V ac on vdd and in held at vcm through 1 kohm; negative dB is rejection"; \
	  echo "# corner $(PSRR_FIGURES)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call DATASHEET_ROW,psrr,--corner $$corner,$$corner,$(PSRR_FIGURES),$(DATASHEET_RUNS).psrr/spec/psrr/$$corner/run.log); \
	  done; } > doc/psrr.txt
	@cat doc/psrr.txt
	@! grep -q ' failed: ' doc/psrr.txt

# untrimmed offset at code 64 over mismatch samples at typ and over the corners, recorded in doc/offset.txt
OFFSET_FIGURES := out_offset_mv core_offset_mv
OFFSET_SAMPLES := 30
offset: netlists layout
	@{ echo "# written by make offset at commit $$(git rev-parse --short HEAD): bench offset of $(DATASHEET), $(OFFSET_SAMPLES) mismatch samples at typ and $(DATASHEET_CORNERS) without mismatch, $(DATASHEET_NETLIST)"; \
	  echo "# mV from vcm with in held at vcm through 1 kohm, averaged over the last 5 us of a 20 us transient from the operating point; out sits a source-follower Vsg above node b, so out_offset_mv is mostly that level shift"; \
	  echo "# sample seed $(OFFSET_FIGURES)"; \
	  runs=$(DATASHEET_RUNS).offset/spec/offset; \
	  if output=$$(signoff sim $(DATASHEET) offset --corner typ --samples $(OFFSET_SAMPLES) -j $(DATASHEET_JOBS) 2>&1); then \
	    rows=$$(for sample in $$(seq $(OFFSET_SAMPLES)); do \
	      seed=$$(sed -n 's/^\.option seed=\([0-9]*\).*/\1/p' $$runs/typ_sample_$$sample/run.sp); \
	      if row=$$($(call FIGURES,$(OFFSET_FIGURES),$$runs/typ_sample_$$sample/run.log)) && test -n "$$seed"; \
	      then echo "$$sample $$seed $$row"; else echo "$$sample failed: a seed or figure is missing from $$runs/typ_sample_$$sample"; fi; \
	    done); \
	    echo "$$rows"; \
	    echo "$$rows" | awk '$$2 != "failed:" { count++; out += $$3; core += $$4; out2 += $$3 * $$3; core2 += $$4 * $$4 } \
	      END { if (count != $(OFFSET_SAMPLES)) { print "statistics failed: " count + 0 " of $(OFFSET_SAMPLES) samples"; exit } \
	        printf "mean - %.2f %.2f\n", out / count, core / count; \
	        printf "sigma - %.2f %.2f\n", sqrt((out2 - out * out / count) / (count - 1)), sqrt((core2 - core * core / count) / (count - 1)) }'; \
	  else echo "samples failed: $$(echo "$$output" | grep -m1 '^offset ')"; fi; \
	  echo "# corner $(OFFSET_FIGURES)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call DATASHEET_ROW,offset,--corner $$corner,$$corner,$(OFFSET_FIGURES),$$runs/$$corner/run.log); \
	  done; } > doc/offset.txt
	@cat doc/offset.txt
	@! grep -q ' failed: ' doc/offset.txt

# power-up and code steps at code 64, 255, 14 and 64 again, recorded in doc/recovery.txt
RECOVERY_FIGURES := $(foreach step,powerup code_64_255 code_255_14 code_14_64,$(step)_settle_us $(step)_excursion_mv)
recovery: netlists layout
	@{ echo "# written by make recovery at commit $$(git rev-parse --short HEAD): bench recovery of $(DATASHEET) at $(DATASHEET_CORNERS), $(DATASHEET_NETLIST)"; \
	  echo "# vdd and iref ramp up over 10 us with code 64 and in held at vcm, each through 1 kohm, then the code steps to 255 at 30 us, to 14 at 45 us and to 64 at 60 us with 10 ns edges"; \
	  echo "# settle: from the ramp end or the code edge until out stays within 1 mV of its final level (the mean of the last 5 us of the step); excursion: largest |out - final| over the step"; \
	  echo "# corner $(RECOVERY_FIGURES)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call DATASHEET_ROW,recovery,--corner $$corner,$$corner,$(RECOVERY_FIGURES),$(DATASHEET_RUNS).recovery/spec/recovery/$$corner/run.log); \
	  done; } > doc/recovery.txt
	@cat doc/recovery.txt
	@! grep -q ' failed: ' doc/recovery.txt

# the reference alone into a DAC diode at each corner, recorded in doc/reference.txt
REFERENCE_FIGURES := iout_ua supply_pct idd_ua pullup_ua injector_pa sense_mv pin_ua pd_idd_pa iout_settled_us
reference: netlists
	@{ echo "# written by make reference at commit $$(git rev-parse --short HEAD): bench reference of $(DATASHEET) (benches/blocks/eista_ref.sp) at $(DATASHEET_CORNERS), schematic reference (its devices are probed by name, which the extraction renumbers) into the DAC's 64-finger reference diode"; \
	  echo "# refsel high and iref driven: iout into the diode, its change from 3.0 to 3.6 V in % of iout at 3.3 V, the block's supply current with iout, the start-up pull-up and injector currents and the sense node;"; \
	  echo "# pin_ua: iout with refsel low, the pin's 10 uA passed through; pd_idd_pa: supply current with pd high; iout_settled_us: from t = 0 until iout stays within 1% on a 10 us supply ramp from zero"; \
	  echo "# corner $(REFERENCE_FIGURES)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call DATASHEET_ROW,reference,--corner $$corner --schematic,$$corner,$(REFERENCE_FIGURES),$(DATASHEET_RUNS).reference/spec/reference/$$corner/run.log); \
	  done; } > doc/reference.txt
	@cat doc/reference.txt
	@! grep -q ' failed: ' doc/reference.txt

# THD at 100 kHz against input amplitude with f0 set to 1 MHz, recorded in doc/thd_amplitude.txt
THD_AMPLITUDES := 0.1 0.2 0.3 0.4 0.5 0.6
THD_LIMIT := -40
thd-amplitude: netlists layout
	@{ echo "# written by make thd-amplitude at commit $$(git rev-parse --short HEAD): bench thd_amplitude of $(DATASHEET) at $(DATASHEET_CORNERS), amp = $(THD_AMPLITUDES) V peak, $(DATASHEET_NETLIST)"; \
	  echo "# THD of out, harmonics 2 to 10, over the last five periods of a 100 kHz sine fed through 1 kohm"; \
	  echo "# corner amp_v search_code thd_dbc"; \
	  runs=$(DATASHEET_RUNS).thd_amplitude/spec/thd_amplitude; \
	  rows=$$(for corner in $(DATASHEET_CORNERS); do \
	    if output=$$(signoff sim $(DATASHEET) thd_amplitude --corner $$corner --at amp=$$(echo $(THD_AMPLITUDES) | tr ' ' ,) -j $(DATASHEET_JOBS) 2>&1); then \
	      for amp in $(THD_AMPLITUDES); do \
	        folder=$$runs/$${corner}_amp_$$amp; \
	        if row=$$($(call FIGURES,search_code thd_dbc,$$folder/run.log $$folder/post.log)); \
	        then echo "$$corner $$amp $$row"; else echo "$$corner $$amp failed: a figure is missing from $$folder"; fi; \
	      done; \
	    else echo "$$corner failed: $$(echo "$$output" | grep -m1 '^thd_amplitude ')"; fi; \
	  done); \
	  echo "$$rows"; \
	  echo "$$rows" | awk -v amplitudes='$(THD_AMPLITUDES)' -v corners='$(DATASHEET_CORNERS)' -v limit=$(THD_LIMIT) \
	    '$$3 != "failed:" && $$2 != "failed:" && $$4 <= limit { held[$$2]++ } \
	    END { count = split(amplitudes, amp); best = "none"; \
	      for (i = 1; i <= count && held[amp[i]] == split(corners, list); i++) best = amp[i]; \
	      print "# largest amplitude whose THD is at most " limit " dBc at every corner, all smaller ones holding too (V peak)"; \
	      print "largest_amp_v = " best }'; } > doc/thd_amplitude.txt
	@cat doc/thd_amplitude.txt
	@! grep -q ' failed: ' doc/thd_amplitude.txt

# each deliberate slip of tests/mutations.py applied to a copy and caught by pytest, recorded in doc/mutations.txt
mutations: netlists layout
	python3 tests/mutations.py doc/mutations.txt $$(git rev-parse --short HEAD)

# the trim on the step at out as the receiver's ADC samples it, with the filter's own noise, recorded in doc/sampled_trim.txt
SAMPLED_TRIM_CORNERS := typ fast_cold slow_hot
sampled-trim: netlists layout
	@runs=$(DATASHEET_RUNS).sampled_trim/spec/sampled_trim; \
	for corner in $(SAMPLED_TRIM_CORNERS); do rm -f $$runs/$$corner/sampled_trim.txt; done; \
	output=$$(signoff sim $(DATASHEET) sampled_trim --corner $$(echo $(SAMPLED_TRIM_CORNERS) | tr ' ' ,) -j $(DATASHEET_JOBS) 2>&1); \
	for corner in $(SAMPLED_TRIM_CORNERS); do \
	  table=$$runs/$$corner/sampled_trim.txt; log=$$runs/$$corner/command.log; \
	  if test -s $$table && grep -q '^points = ' $$log; then grep -E '^[a-z_0-9]+ = ' $$log | sed "s/^/# $$corner /"; sed 1d $$table; \
	  else echo "$$corner failed: $$(echo "$$output" | grep -m1 "^sampled_trim $$corner")"; fi; \
	done > build/sampled_trim.txt
	@{ echo "# written by make sampled-trim at commit $$(git rev-parse --short HEAD): bench sampled_trim of $(DATASHEET) at $(SAMPLED_TRIM_CORNERS), $(DATASHEET_NETLIST)"; \
	  python3 -m eista.sampled_trim --describe; \
	  python3 -m eista.sampled_trim --summary build/sampled_trim.txt || echo "summary failed: it exited non-zero"; \
	  grep '^# [a-z_]* [a-z_0-9]* = ' build/sampled_trim.txt; \
	  grep ' failed: ' build/sampled_trim.txt; \
	  echo "# $$(python3 -c 'from eista.sampled_trim import COLUMNS; print(COLUMNS)')"; \
	  grep -v '^#' build/sampled_trim.txt | grep -v ' failed: '; } > doc/sampled_trim.txt
	@grep -E '^holds | failed: ' doc/sampled_trim.txt | head -40
	@! grep -q ' failed: ' doc/sampled_trim.txt

# the Verilog-A view, compiled for ngspice
VIEW_OSDI := build/va/eista.osdi
view: $(VIEW_OSDI)

$(VIEW_OSDI): va/eista.va
	@mkdir -p build/va
	openvaf $< -o $@

# the view's model cards at each corner, from bench view, committed
VIEW_CORNERS := typ slow_cold slow_hot fast_cold fast_hot
VIEW_RUNS := build/signoff/eista.sim.view/spec/view
view-params: netlists layout view
	signoff sim signoff/eista.toml view --corner $$(echo $(VIEW_CORNERS) | tr ' ' ,) -j 2
	@mkdir -p va/corners
	for corner in $(VIEW_CORNERS); do cp $(VIEW_RUNS)/$$corner/eista_view.mod va/corners/eista_$$corner.mod || exit 1; done

# levels, ranges and loads at the pins, recorded in doc/interface.txt
INTERFACE_RUNS := build/signoff/interface
INTERFACE_MODES := 0 1
INTERFACE_RANGE := out_v out_vcm_mv in_low_v in_high_v out_low_v out_high_v core_in_low_v core_in_high_v in_cap_ff vcm_z_1k_ohm vcm_z_100k_ohm vcm_z_1meg_ohm
INTERFACE_LOAD := search_code load_c_max_pf load_r_min_kohm
INTERFACE_PINS := $(foreach kind,code refsel pd,$(kind)_vil_v $(kind)_threshold_low_v $(kind)_threshold_high_v $(kind)_vih_v $(kind)_input_pa)
INTERFACE_IREF := iref_pin_v iref_follow_low_ua iref_follow_high_ua iref_follow_low_v iref_follow_high_v f0_iref_sensitivity
INTERFACE_SUPPLY := idd_code14_ua idd_code64_ua idd_code128_ua idd_code255_ua

# row "$(2) figures $(4)" of bench $(1) from the folder $(3), or "$(2) failed: why" with signoff's line for the run
INTERFACE_ROW = folder=$(DATASHEET_RUNS).$(1)/spec/$(1)/$(3); \
	if row=$$($(call FIGURES,$(4),$$folder/run.log $(if $(5),$$folder/post.log)) 2>/dev/null); then echo "$(2) $$row"; \
	else why=$$(grep -m1 -E '^$(1) $(subst _refsel_, refsel=,$(3)): ' $(INTERFACE_RUNS)/$(1).log | cut -c1-160); \
	  echo "$(2) failed: $${why:-no run in $$folder}"; fi

interface: netlists layout
	@rm -rf $(INTERFACE_RUNS) $(foreach bench,out_range load pins iref supply_codes,$(DATASHEET_RUNS).$(bench)); mkdir -p $(INTERFACE_RUNS)
	@# a bench that fails at one corner must still leave the others' figures, so its exit status is not kept
	@corners=$$(echo $(DATASHEET_CORNERS) | tr ' ' ,); modes=$$(echo $(INTERFACE_MODES) | tr ' ' ,); \
	for bench in out_range supply_codes; do \
	  signoff sim $(DATASHEET) $$bench --corner $$corners --at refsel=$$modes -j $(DATASHEET_JOBS) > $(INTERFACE_RUNS)/$$bench.log 2>&1 || true; \
	done; \
	for bench in load pins iref; do \
	  signoff sim $(DATASHEET) $$bench --corner $$corners -j $(DATASHEET_JOBS) > $(INTERFACE_RUNS)/$$bench.log 2>&1 || true; \
	done
	@{ echo "# written by make interface at commit $$(git rev-parse --short HEAD): benches out_range, load, pins, iref and supply_codes of $(DATASHEET) at $(DATASHEET_CORNERS), $(DATASHEET_NETLIST)"; \
	  echo "# code 64 and in held at vcm through 1 kohm unless named; refsel=0: the iref pin sinks 10 uA; refsel=1: the reference feeds the DAC and the pin is left undriven"; \
	  echo "# out_range: out and vcm averaged over the last 5 us of a 20 us transient; in swept from vss to vdd in 5 mV steps; in_low_v to in_high_v is the span around vcm where d out / d in stays within 10% of its value at vcm,"; \
	  echo "#   out_low_v to out_high_v is out over that span, core_in_* the same span for node b; in_cap_ff at 100 kHz; vcm_z_*_ohm |v(vcm)| for 1 A ac into vcm"; \
	  echo "# corner refsel $(INTERFACE_RANGE)"; \
	  for corner in $(DATASHEET_CORNERS); do for refsel in $(INTERFACE_MODES); do \
	    $(call INTERFACE_ROW,out_range,$$corner $$refsel,$${corner}_refsel_$$refsel.0,$(INTERFACE_RANGE),post); \
	  done; done; \
	  echo "# load: f0 set to 1 MHz at the code nearest by search; loads at out beside the 2 pF (total capacitance) or a resistor to vss with the 2 pF;"; \
	  echo "#   a load holds when the gain from the source to out at 10 kHz stays within 0.5 dB and out's -3 dB frequency within 10% of their values with 2 pF alone,"; \
	  echo "#   and a 50 mV input step overshoots by less than 10%; the figure is the heaviest load tried that holds with every lighter one"; \
	  echo "#   (capacitance 2, 5, 10, 20, 30, 50, 100 pF; resistance 1000, 200, 100, 70, 50, 20 kohm)"; \
	  echo "# corner $(INTERFACE_LOAD)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call INTERFACE_ROW,load,$$corner,$$corner,$(INTERFACE_LOAD),post); \
	  done; \
	  echo "# pins: each pin swept from vss to vdd in 10 mV steps through its 1 kohm with the others at code 64 and refsel and pd low;"; \
	  echo "#   code pins by the supply current, refsel and pd by the current into the iref pin fed from 2 V through 100 kohm in place of the 10 uA source;"; \
	  echo "#   vil, threshold and vih where the current has made 10%, 50% and 90% of its step, worst of b0 to b7 for the code pins; input_pa the largest |current| into the pin over the sweep"; \
	  echo "# corner $(INTERFACE_PINS)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call INTERFACE_ROW,pins,$$corner,$$corner,$(INTERFACE_PINS),post); \
	  done; \
	  echo "# iref: refsel low; iref_pin_v at 10 uA; the pin current swept from 0.2 to 100 uA, and the span around 10 uA where the supply current less the pin current"; \
	  echo "#   grows with the pin current within 10% of its slope at 10 uA, in uA and as pin voltage; f0_iref_sensitivity is d ln f0 / d ln iref at node b from 9.9 and 10.1 uA"; \
	  echo "# corner $(INTERFACE_IREF)"; \
	  for corner in $(DATASHEET_CORNERS); do \
	    $(call INTERFACE_ROW,iref,$$corner,$$corner,$(INTERFACE_IREF),post); \
	  done; \
	  echo "# supply_codes: supply current from vdd, the 10 uA of the iref source included, averaged over the last 10 us of a 20 us transient"; \
	  echo "# corner refsel $(INTERFACE_SUPPLY)"; \
	  for corner in $(DATASHEET_CORNERS); do for refsel in $(INTERFACE_MODES); do \
	    $(call INTERFACE_ROW,supply_codes,$$corner $$refsel,$${corner}_refsel_$$refsel.0,$(INTERFACE_SUPPLY)); \
	  done; done; } > $(INTERFACE_RUNS)/record.txt
	@{ cat $(INTERFACE_RUNS)/record.txt; \
	  awk '/^# corner refsel idd_/ { table = 1; next } /^#/ { table = 0 } \
	    table && $$3 == "failed:" { missing++ } table && $$3 != "failed:" { rows++; for (i = 3; i <= 6; i++) if ($$i > largest) { largest = $$i; where = $$1 " refsel=" $$2 } } \
	    END { if (missing || rows != $(words $(DATASHEET_CORNERS)) * $(words $(INTERFACE_MODES))) print "largest_idd_ua failed: " missing + 0 " supply rows failed"; \
	      else printf "largest_idd_ua = %.2f (%s)\n", largest, where }' $(INTERFACE_RUNS)/record.txt; } > doc/interface.txt
	@cat doc/interface.txt
	@! grep -q ' failed: ' doc/interface.txt

check: netlists layout view
	python3 -m pytest -q tests
	for cell in $(DRAWN) eista; do python3 layout/check_rules.py build/gds/$$cell.gds --top $$cell || exit 1; done
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

# the top level as LVS compares it with the macro, without the estimated wiring between the blocks
build/lvs/eista.spice: spice/eista.spice
	@mkdir -p build/lvs
	grep -v '^xwire_' $< > $@

# each leaf as LVS compares it, without its estimated wire loads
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
