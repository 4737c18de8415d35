# EISTA

EISTA is a trimmed second-order low-pass filter for the low-IF receiver of a sub-GHz radio on IHP SG13G2. It sits between the mixer and a sampling ADC, and its corner is trimmed to 1 MHz within 3%. Two current-controlled conveyors (CCCII) and two grounded MIM capacitors form the biquad. Each conveyor's X-port resistance falls as the inverse square root of its bias current, so one 8-bit current DAC tunes f0 while Q holds. All devices are sg13_hv, on one 3.0 to 3.6 V supply, from -40 to 85 C.

```
             vcm (signal ground, to the driving stage)
              ^
        [eista_vcm]                                          2 pF ADC load
                                                                  |
 in --> Y1 [CCCII 1] X1 --> a --> Y2 [CCCII 2] X2 --> b --> [eista_buffer] --> out
    zn1 -> vdd, zp1 -> vss  |  <---- zn2 + zp2 (Z2)  |
                          C1 10 pF                  C2 5 pF
                            |                        |
                           vss                      vss
 iref, refsel, pd --> [eista_ref] --> idac --> [eista_dac] --> ib1, ib2 (conveyor tails), ibuf (buffer)
                                     b7..b0 ----^
```

The DAC takes its reference current either from the iref pin (refsel low, as the specification's benches drive it) or from an on-chip constant-gm reference (refsel high), whose current makes the pair devices' gm follow one resistor and not mobility, so f0 at a fixed code moves far less over temperature than with refsel low. pd high turns every block off. The few gates that decode refsel and pd sit in the reference's cell and act only on static levels, so EISTA has no logic bench, logic model or digital flow. Its datasheet is `doc/datasheet.rst`.

With R1 and R2 the X-port resistances and k the conveyor's copy gain, f0 = 1 / (2 pi sqrt(C1 C2 R1 R2)) and Q = sqrt(C1 C2 R1 R2) / (C1 R1 + C2 R2 - k C2 R1). C1 = 2 C2, R1 = R2 and k = 1 give Q = 0.707.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit e2a8ac7 with an empty HOME (`make check`, which runs `signoff run` on every configuration in `signoff/` over the five corners of the specification, typ, slow_cold, slow_hot, fast_cold and fast_hot, with ten mismatch samples at typ where a row asks for them). Every row of `signoff/eista.toml` but `rx_law` simulates the extracted leaves (the netlists that signoff extracts from the GDS of the drawn core, DAC, reference, divider and buffer) inside the SPICE top level, so their netlist is given as extracted leaves. The `rx` bench simulates the two conveyors alone on the schematic, fed by the extracted DAC, and the `model` bench compares the model, fed by block simulations at the same corner, with the filter on the extracted leaves. `signoff/eista.toml` ends SIGNOFF OPEN, because its project row `f0_supply` is missed and stands in `signoff/pending`, and every other configuration ends SIGNOFF PASS. The whole of `.ci/run` took 17 minutes 16 seconds on 8 cores. The rows of the specification are judged with refsel low, as the specification's benches drive the iref pin.

f0 and Q are taken at node b, ahead of the buffer. f0 is the frequency at which the phase of v(b) against the source is -90 degrees, and Q is the gain from the source to node b at f0 over the gain at 10 kHz. The passband gain and the attenuation are taken at out. The -3 dB frequency of out itself lies within 0.5% of f0 at node b at every corner (972.5 kHz at typ, f3db_hz of the `ac` bench). The THD, noise and supply current rows set f0 to 1 MHz at the nearest code by search (a bisection over ac runs in `benches/lib/search.inc`), not at a trimmed code.

| Figure | Limit | Netlist | Worst over corners | Range over corners |
| --- | --- | --- | --- | --- |
| f0 at code 64, untrimmed (typ) | 0.85 to 1.15 MHz | extracted leaves | 972.1 kHz | |
| f0 after trim | 0.97 to 1.03 MHz | extracted leaves | 1.0080 MHz (fast_cold) | 993.5 kHz to 1.0080 MHz |
| f0 after trim, 10 mismatch samples | 0.97 to 1.03 MHz | extracted leaves | 1.0038 MHz | 996.8 kHz to 1.0038 MHz |
| Q at the trimmed code | 0.636 to 0.778 | extracted leaves | 0.711 (fast_cold) | 0.706 to 0.711 |
| Q, 10 mismatch samples | 0.636 to 0.778 | extracted leaves | 0.698 | 0.698 to 0.715 |
| Q of the core alone (`core` bench) | 0.636 to 0.778 | extracted core, schematic buffer on node b | 0.712 (fast_cold) | 0.708 to 0.712 |
| f0 at code 14 | at most 700 kHz | extracted leaves | 579 kHz (fast_cold) | 302 to 579 kHz |
| f0 at code 255 | at least 1.4 MHz | extracted leaves | 1.516 MHz (slow_hot) | 1.516 to 2.736 MHz |
| Slope of log R_x against log bias | -0.6 to -0.4 | schematic conveyors, extracted DAC | -0.569 (fast_hot) | -0.569 to -0.539 |
| Passband gain at 10 kHz | -2 to 0.5 dB | extracted leaves | -0.21 dB | -0.23 to -0.21 dB |
| Attenuation at 10 MHz | at least 30 dB | extracted leaves | 34.9 dB (fast_cold) | 34.9 to 45.7 dB |
| Step overshoot, codes 14 and 255 | at most 10% | extracted leaves | 4.31% (fast_cold) | 3.98 to 4.31% |
| THD, 100 mV peak at 100 kHz, f0 at 1 MHz, nearest code by search | at most -40 dBc (stretch -50) | extracted leaves | -71.0 dBc (slow_cold) | -75.7 to -71.0 dBc |
| Output noise, 10 kHz to 1 MHz, f0 at 1 MHz, nearest code by search, from .noise | at most 200 uV rms | extracted leaves | 96.9 uV (slow_hot) | 73.9 to 96.9 uV |
| Supply current, f0 at 1 MHz, nearest code by search (typ) | at most 300 uA | extracted leaves | 138.0 uA | |
| Model f0 against the filter, both at node b, code 64 | within 2% | model against extracted leaves | 0.88% (slow_hot) | 0.43 to 0.88% |

The project's own rows in `signoff/eista.toml` cover the reference, power-down, the trim, one trim over supply, the model's Q and the behavioural view. They were judged in the same run, with the specification's limits where it gives them, and every netlist is that of the extracted leaves.

| Figure | Limit | Worst over corners | Range over corners |
| --- | --- | --- | --- |
| Start-up from the supply ramp and wake-up from pd, refsel high (locked row `startup`) | at most 20 us | 5.92 us (slow_cold) | 1.34 to 5.92 us |
| f0 with refsel high, trimmed once at 27 C at the corner's supply, at the corner's temperature (`f0_one_trim`) | 0.97 to 1.03 MHz | 1.0079 MHz (fast_hot) | 997.5 kHz to 1.0079 MHz |
| f0 with refsel high, trimmed once at 27 C and 3.3 V, at the corner's temperature and 3.0 or 3.6 V (`f0_one_trim_supply`) | 0.97 to 1.03 MHz | 1.0208 MHz (fast_cold, 3.6 V) | 987.3 kHz to 1.0208 MHz |
| Change of f0 with supply at that code, the larger half-chord over 0.3 V (`f0_supply`) | at most 1 %/V | 4.28 %/V (fast_cold, 3.0 V), missed | 2.51 to 4.28 %/V |
| Trimmed code against the nearest code by search (`trim_code_error`) | at most 1 | 1 (slow_hot) | 0 to 1 |
| Q at the trimmed code, refsel high (`q_reference`) | 0.636 to 0.778 | 0.711 (fast_cold) | 0.706 to 0.711 |
| f0 at code 14, refsel high (`f0_low_reach_reference`) | at most 700 kHz | 528 kHz (fast_cold) | 309 to 528 kHz |
| f0 at code 255, refsel high (`f0_high_reach_reference`) | at least 1.4 MHz | 1.564 MHz (slow_hot) | 1.564 to 2.541 MHz |
| Supply current, f0 at 1 MHz, refsel high (typ, `supply_current_reference`) | at most 300 uA | 158.0 uA | |
| Supply current with pd high, iref driven, both levels of refsel (`pd_current`) | at most 1 uA | 2.0 nA (fast_hot) | 1.1 pA to 2.0 nA |
| Model Q against the filter, both at node b, code 64 (`model_q`) | within 2% | 0.30% (slow_cold) | 0.18 to 0.30% |
| f0 of the Verilog-A view against the filter, both at out, code 64 (`view_f0`) | within 2% | 0.84% (slow_hot) | 0.41 to 0.84% |

The planted faults are caught in the same run. Conveyor 1's zp returned to vdd, in the core's netlist and in its layout script, moves the untrimmed f0 at typ to 1.370 MHz. The drains of the conveyor's Y-side copy legs tied to the rails, in its schematic and in the layout script, cut the conveyor's copy gain to about a third and drop Q to 0.528 to 0.529 at every corner. The gate of the reference's start-up injector tied to vss, in its schematic and in its layout script, leaves the reference in its zero-current state after power-down, and row startup reads 45 us, the whole window, for the wake-up at every corner. From the supply ramp the drawn reference without its injector still settled at fast_hot (5.58 us), took 27 to 38 us at typ, slow_hot and fast_cold, and did not settle at slow_cold. One C2 unit wired to node a in the layout script fails LVS of the core.

### Drawn macro

![Drawn macro](doc/eista.png)

EISTA is delivered as one macro, `eista`, with its GDS written by `make layout` (`build/gds/eista.gds`) and its abstract `lef/eista.lef`, written by Magic from the same script and committed (`make lef`). Every leaf is drawn by a Magic script of its own in `layout/`, and `layout/eista.tcl` places the five leaves and wires them. The core takes the left of the macro. The DAC sits beside the core's conveyors, with the reference, the buffer above it and the divider in a row over the DAC. Vertical wires run on Metal4 in a channel on each side of the core and horizontal ones on Metal5, so no two nets cross on one layer. The code pins, vss and pd cross the core's conveyors on Metal5, below its TopMetal1 trunks. The ports are TopMetal1 squares on the edge: in, vdd, vss, pd and b0 to b7 on the left, out, iref and refsel on the top, and vcm on the right.

| Cell | Size (um) | Area (um2) | Matching | Row, over the five corners |
| --- | --- | --- | --- | --- |
| eista_core | 134.0 x 260.5 | 34,902 | common-centroid MIM array in a dummy ring, conveyors in mirror image | core_q 0.708 to 0.712 |
| eista_dac | 193.1 x 124.2 | 23,984 | 1u/24u units of both outputs and of the reference diode in one common-centroid array with a dummy ring, MSBs split about the centre, outputs interleaved | dac_dnl 0.085 to 0.303 LSB over 10 mismatch samples at typ |
| eista_ref | 69.8 x 82.0 | 5,723 | diode and K-fold device interdigitated with dummies, cascodes and mirror in common-centroid rows, resistor sections interleaved | ref_supply 0.142 to 0.452% |
| eista_vcm | 112.0 x 116.1 | 13,001 | the two rppd halves interleaved about the centre with end dummies | vcm_ratio 0.49975 to 0.50005 |
| eista_buffer | 37.9 x 26.6 | 1,008 | mirror beside its current source, follower in a well of its own | buffer_bandwidth 27.0 to 36.2 MHz |
| eista (macro) | 364.1 x 278.2 | 101,304 | | macro_q 0.708 to 0.712 |

Each figure is from `signoff run` of the cell's own configuration (`signoff/eista_core.toml`, `signoff/eista_dac.toml` and so on, and `signoff/eista_macro.toml` for the macro), on the extracted layout. Every cell is DRC clean in the kit's deck, matches its schematic in LVS and passes the project's rule script. The macro matches the top level without the estimated wiring (432 devices and 16 ports) and its extraction holds 5,491 fF of wiring. It exceeds the area budget of 90,000 um2 by 13%, because the leaves alone take 78,618 um2. That figure stands in `signoff/pending`.

Every row of `signoff/eista.toml` but rx simulates the extracted leaves inside the SPICE top level `spice/eista.spice`, with the wiring between the blocks estimated there. The `rx` bench measures the conveyor alone, which is drawn only inside the core, so it stays on the conveyor's schematic.

### Drawn core

![Drawn core](doc/eista_core.png)

The core is drawn by one Magic script, `layout/eista_core.tcl` (`make layout` writes `build/gds/eista_core.gds`, and `make layout-png` this picture). The two conveyors sit side by side in mirror image below the common-centroid array of MIM units. Its three columns of four units hold node a, node b and node a, so both nets centre on the middle of the array, and a ring of dummy strips tied to vss gives every unit a neighbour on each side. Each column's TopMetal2 line runs over its own units only, and a vss shield runs in every gap between the columns. In each conveyor the PMOS and NMOS pairs and the PMOS loads are split into half devices in common-centroid rows (dummy Y X Z Z X Y dummy, the right half mirrored), and the NMOS loads form one row with the diode in the middle. Each row has a dummy at each end. The NMOS tails and their diodes, 4 um long so that the tail current hardly follows the supply, lie in the top row of each conveyor, and a small NMOS between the conveyors holds node a at vss in power-down.

| Figure | Value | Source |
| --- | --- | --- |
| Core size | 134.0 x 260.5 um, 34,902 um2 | signoff's area figure of `eista_core` |
| DRC (the kit's KLayout deck) | no violation | `signoff run signoff/eista_core.toml` of the CI run |
| LVS | 65 devices and 7 ports match | same run |
| Wiring capacitance | 1,008 fF in all, with 177 fF from node a and 63 fF from node b to other nets beyond the MIM units, and 29 fF between a and b | extraction of the same run |
| LU.b, worst distance from N+ to a substrate tie | 16.5 um (limit 20 um), the middle of the 32 um fingers of the NMOS tails | `layout/check_rules.py`, run by `make check` |
| Wide-line spacing (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) | no violation | same script |

The kit's deck does not flag the space between two wide lines that face each other, so the project's own script measures it as well. That gap of the deck is listed in `signoff/pending`.

The `rx` bench measures both conveyors on the schematic as they are terminated in the core, fed by the DAC. Its figures below are from the same run.

| Figure (code 64) | typ | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| R1, conveyor 1 (kohm) | 22.64 | 19.54 | 27.01 | 18.01 | 25.51 |
| R2, conveyor 2 (kohm) | 22.33 | 19.24 | 26.73 | 17.66 | 25.22 |
| k, conveyor 1 (Z to the rails) | 1.026 | 1.027 | 1.018 | 1.041 | 1.019 |
| k, conveyor 2 (Z on node a) | 0.989 | 0.989 | 0.989 | 0.989 | 0.989 |

With refsel low the trimmed f0 is not held over temperature, because iref is constant and f0 follows mobility. At code 64, typical process and 3.3 V, f0 moves from 1.172 MHz at -40 C to 846 kHz at 85 C, and from 962 kHz at 3.0 V to 982 kHz at 3.6 V. With refsel high the same code gives 958.4 to 965.2 kHz from -40 to 85 C and 949.6 to 967.7 kHz from 3.0 to 3.6 V (`make drift` at commit d454cb9, extracted leaves, recorded in `doc/drift.txt`, with the model beside the filter in both modes). A code trimmed with refsel low must be trimmed again after about 7 C. With refsel high one trim at 27 C and 3.3 V does not hold every chip over that range, and the code is trimmed again after a change of temperature or supply (datasheet, section Drift and trimming again).

The `supply` bench trims once at 27 C and 3.3 V with refsel high at each corner's process and passives, and measures f0 at the trimmed code at the corner's temperature at 3.3 V and at 3.0 or 3.6 V. Row `f0_one_trim_supply` is met on the trim bench's 50 mV step with no mismatch. Row `f0_supply` asks that f0 move by at most 1% per volt there, and it is missed at 2.51 to 4.28 %/V. The largest link of that coefficient, the NMOS tail, was made 4 um long, which took f0's coefficient at code 64 from 3.8 to 6.2 %/V down to 2.6 to 4.2 %/V (`make supply-links`, schematic core, recorded in `doc/supply_links.txt`). The steps tried beyond it, and why none brings the row within reach, are in the design notes (section f0 against supply after one trim at 3.3 V), and the row stands in `signoff/pending` with its best figure. `make one-trim` records the error of f0 after one trim at 27 C and 3.3 V at each end of both ranges, -1.41% to +2.06% over the typ, slow and fast processes (`doc/one_trim.txt`).

At full scale, 3.0 V and the input held 0.1 V off vcm, every tail keeps its Vds above 4 UT + 50 mV and every mirror keeps 0.1 V above Vdsat in both modes at the five corners and at the eight crossings that differ at 3.0 V, but one. The smallest margin at slow_cold and slow_hot is 34.3 mV with refsel low and 20.2 mV with refsel high, both on the NMOS tail of conveyor 2 at slow_hot, and the smallest anywhere else that keeps its margin is 1.4 mV at sf_hot with refsel high (`make headroom`, schematic core, recorded in `doc/headroom.txt`). At the crossing of ss transistors with bcs resistors and capacitors at 85 C, the reference gives 17.0 uA, and codes above 179 take both conveyors' tails below that limit (-70 mV at full scale). f0 at code 179 there is already 2.01 MHz, so neither the trim nor the reach rows use those codes, but the case is listed in `signoff/pending` until the tails are resized.

Each block's shortest bench was also run at the crossings of the specification's ranges that the sign-off corners leave out: ss at -40 C and 3.6 V, ff at 85 C and 3.6 V, ss transistors with bcs resistors and capacitors and ff with wcs ones at -40 and 85 C, and sf and fs at -40 and 85 C (`make crossings`, recorded in `doc/crossings.txt`, the core extracted and the other blocks schematic). Every bench ran at every crossing. The core's Q stays within 0.709 to 0.711, the conveyor's R_x slope within -0.540 to -0.514 with k from 0.985 to 0.991, every tail and mirror margin of the conveyor's block testbench stays positive, the buffer's pole stays above 27 MHz with a gain above 0.995, vcm lies within 0.9 mV of vdd/2, and the reference's current spans 5.7 to 17.0 uA and moves by at most 0.52% from 3.0 to 3.6 V. In power-down, at both levels of refsel, every operating point is found without ngspice's transient fallback (by Newton's method in 11 runs and by gmin stepping in 9), and the supply current stays below 3.3 nA.

## Use

```
python3 -m pip install scipy pytest matplotlib klayout   # Python packages; numpy comes with the machine
export PDK_ROOT=/opt/pdk                                  # where ihp-sg13g2 is installed (the Makefile's default)
make          # netlists from the schematics, then the filter at typical with the schematic core: prints f0 and Q
make check    # the layout, pytest, the own rule script, then signoff run on each configuration in signoff/
```

`make layout` draws every leaf and the macro, `make lef` copies the macro's fresh LEF to `lef/`, and `make layout-png` remakes the pictures of the core and of the macro. `make view` compiles the Verilog-A view, and `make view-params` remakes its model cards at the five corners. `make headroom`, `make drift`, `make one-trim`, `make supply-links`, `make crossings`, `make calibrate`, `make model-codes`, `make trim-mismatch`, `make sampled-trim`, `make interface`, `make psrr`, `make offset`, `make recovery`, `make reference`, `make thd-amplitude` and `make mutations` are the longer runs outside CI, each with its record in `doc/`. `make plots` and `make record-plots` remake the plots of the datasheet, and `make block-eista_cccii` (likewise for each cell) runs a cell's own testbench at typical. `.ci/run` installs what CI needs, calls `make check` and prints `signoff/pending`.

The project needs the machine's `signoff` command, which judges the benches against the specification's limits at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every limit that is not met yet, and every part of the specification that is not built, stands in `signoff/pending` with its reason.

The tools are ngspice, xschem, Magic, OpenVAF and signoff with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and KLayout's Python module (matplotlib is installed for the plots).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V |
| in | input | Signal at vcm, 100 mV peak nominal, from a source of 1 kohm |
| out | output | Buffered output into a 2 pF ADC sampling load, 567 to 814 mV above vcm over the corners with a sigma of 7 mV over mismatch samples at typ (`make offset`, recorded in `doc/offset.txt`) |
| vcm | output | vdd/2 signal ground for the driving stage, for capacitive or gate loads only |
| iref | input | 10 uA reference current, sunk into the DAC while refsel is low. Left undriven with refsel high. A driven pin whose path is open is clamped about 0.5 V above vdd, so its current returns to vdd |
| b0..b7 | input | Trim code, CMOS levels referred to vdd. Codes below 14 are not used. The code is static. When and why it must be trimmed again is given in the datasheet, section Drift and trimming again |
| refsel | input | CMOS level referred to vdd. High: the on-chip reference feeds the DAC. Low: the iref pin does |
| pd | input | CMOS level referred to vdd. High: every block off, out and vcm held at vss, and the supply current is leakage only |

## Trim

The trim procedure (`eista/trim.py`) fits a second-order step response with offset and delay to one step at out, taken at code 64, and picks the used code whose f0 lies nearest 1 MHz by f0 proportional to code^ALPHA. The fitted f0 is divided by FIT_TO_PHASE, because the filter is not exactly second order and the fit reads a little above the -90 degree crossing that defines f0. Both constants are taken at the typical corner by `make calibrate` (bench calibrate of the datasheet configuration, on the extracted leaves), which writes `eista/constants.py`. The run at commit 36d52f6 gave ALPHA = 0.5488 from the model over codes 32 to 128, its f0 read as the -90 degree crossing at node b, and FIT_TO_PHASE = 1.0087 from the filter, because no second-order model gives the latter. With the model's pole frequency in place of the crossing and the core alone extracted they were 0.5493 and 1.0088, and before the NMOS tail was lengthened 0.5436 and 1.0065 (Design notes, section Trim constants on the extracted core). Every trimmed code of the trim bench at the five corners and both levels of refsel stayed as it was. How the trim fares on the step as a receiver's ADC samples it, with the filter's own noise, and what it needs from the system, is given in the datasheet (section Trim in a receiver). The procedure refuses a record that is too short, unsorted, flat, falling or not finite, and a fit whose f0 no used code brings within 3% of 1 MHz by its own law (from code 64, outside 454.2 kHz to 2.372 MHz), whose Q lies outside 0.4 to 1.2 or whose residual exceeds 0.25% of the step. Where the law needs a code past 14 or 255 but the end code still lands within 3%, the end code is returned. It never returns a code outside 14 to 255.

## Files

| Path | Contents |
| --- | --- |
| `cells/` | xschem leaf cells: eista_cccii, eista_dac (typed out by `cells/eista_dac_sch.py`), eista_vcm, eista_buffer, eista_ref |
| `spice/` | SPICE levels above them: eista_core and eista |
| `layout/` | the Magic script of each leaf and of the macro, the script that adds Magic's missing resistor marks to a GDS, the own rule script for LU.b and wide-line spacing, and the script that draws the pictures |
| `lef/` | the macro's LEF, written by Magic from `layout/eista.tcl` (`make lef`) |
| `benches/` | ngspice testbenches of the sign-off, shared fixtures in `benches/lib/`, cell testbenches in `benches/blocks/`, the configuration of the crossing runs in `benches/crossings/`, and the benches, configuration and plot script of the datasheet in `benches/datasheet/` |
| `va/` | the Verilog-A behavioural view and its model cards at the five corners, generated by `make view-params` |
| `eista/` | the model and its bench, trim procedure, step fit, the trim, one-trim, supply, sampled-trim and view benches, the split of f0's supply coefficient by link, and the measurements the benches use |
| `signoff/` | sign-off configurations of the filter (kind models), of each drawn leaf and of the macro (kind analog), the specification's limits and the pending list |
| `tests/` | pytest cases, their input records in `tests/cases/`, the planted faults in `tests/faults/`, and the deliberate slips of `tests/mutations.py` |
| `doc/` | datasheet and its plots, design review table, design notes and the records of the runs outside CI |
