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

The DAC takes its reference current either from the iref pin (refsel low, as the specification's benches drive it) or from an on-chip constant-gm reference (refsel high), whose current makes the pair devices' gm follow one resistor and not mobility, so one trim holds f0 over temperature. pd high turns every block off. The few gates that decode refsel and pd sit in the reference's cell and act only on static levels, so EISTA has no logic bench, logic model or digital flow. Its datasheet is `doc/datasheet.rst`.

With R1 and R2 the X-port resistances and k the conveyor's copy gain, f0 = 1 / (2 pi sqrt(C1 C2 R1 R2)) and Q = sqrt(C1 C2 R1 R2) / (C1 R1 + C2 R2 - k C2 R1). C1 = 2 C2, R1 = R2 and k = 1 give Q = 0.707.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 8a76cc1 with an empty HOME (`make check`, which runs `signoff run` on `signoff/eista.toml` and `signoff/eista_core.toml` over the five corners of the specification, typ, slow_cold, slow_hot, fast_cold and fast_hot, with ten mismatch samples at typ where a row asks for them). Every row of `signoff/eista.toml` but `rx_law` simulates the extracted core (the netlist of the drawn `eista_core` that signoff extracts from `build/gds/eista_core.gds`) inside the schematic reference, DAC, divider and buffer, so their netlist is given as extracted core, schematic reference, DAC, divider and buffer. The `rx` bench simulates the two conveyors alone on the schematic, and the `model` bench compares the model, fed by block simulations at the same corner, with the filter on the extracted core. Both configurations end SIGNOFF PASS. The run on commit 8a76cc1 took 3 minutes 48 seconds on 8 cores for the whole of `.ci/run`. The rows of the specification are judged with refsel low, as the specification's benches drive the iref pin.

f0 and Q are taken at node b, ahead of the buffer. f0 is the frequency at which the phase of v(b) against the source is -90 degrees, and Q is the gain from the source to node b at f0 over the gain at 10 kHz. The passband gain and the attenuation are taken at out. The -3 dB frequency of out itself lies within 0.3% of f0 at node b at every corner (972.0 kHz at typ, f3db_hz of the `ac` bench). The THD, noise and supply current rows set f0 to 1 MHz at the nearest code by search (a bisection over ac runs in `benches/lib/search.inc`), not at a trimmed code.

| Figure | Limit | Netlist | Worst over corners | Range over corners |
| --- | --- | --- | --- | --- |
| f0 at code 64, untrimmed (typ) | 0.85 to 1.15 MHz | extracted core, schematic reference, DAC, divider and buffer | 973.0 kHz | |
| f0 after trim | 0.97 to 1.03 MHz | extracted core, schematic reference, DAC, divider and buffer | 1.0058 MHz (fast_cold) | 996.7 kHz to 1.0058 MHz |
| f0 after trim, 10 mismatch samples | 0.97 to 1.03 MHz | extracted core, schematic reference, DAC, divider and buffer | 1.0031 MHz | 997.2 kHz to 1.0031 MHz |
| Q at the trimmed code | 0.636 to 0.778 | extracted core, schematic reference, DAC, divider and buffer | 0.710 (fast_cold) | 0.706 to 0.710 |
| Q, 10 mismatch samples | 0.636 to 0.778 | extracted core, schematic reference, DAC, divider and buffer | 0.697 | 0.697 to 0.712 |
| Q of the core alone (`core` bench) | 0.636 to 0.778 | extracted core, schematic buffer on node b | 0.710 (fast_cold) | 0.707 to 0.710 |
| f0 at code 14 | at most 700 kHz | extracted core, schematic reference, DAC, divider and buffer | 590 kHz (fast_cold) | 303 to 590 kHz |
| f0 at code 255 | at least 1.4 MHz | extracted core, schematic reference, DAC, divider and buffer | 1.501 MHz (slow_hot) | 1.501 to 2.735 MHz |
| Slope of log R_x against log bias | -0.6 to -0.4 | schematic | -0.563 (fast_hot) | -0.563 to -0.531 |
| Passband gain at 10 kHz | -2 to 0.5 dB | extracted core, schematic reference, DAC, divider and buffer | -0.20 dB | -0.23 to -0.20 dB |
| Attenuation at 10 MHz | at least 30 dB | extracted core, schematic reference, DAC, divider and buffer | 34.9 dB (fast_cold) | 34.9 to 45.9 dB |
| Step overshoot, codes 14 and 255 | at most 10% | extracted core, schematic reference, DAC, divider and buffer | 4.32% (fast_cold) | 4.00 to 4.32% |
| THD, 100 mV peak at 100 kHz, f0 at 1 MHz, nearest code by search | at most -40 dBc (stretch -50) | extracted core, schematic reference, DAC, divider and buffer | -66.7 dBc (fast_cold) | -70.5 to -66.7 dBc |
| Output noise, 10 kHz to 1 MHz, f0 at 1 MHz, nearest code by search, from .noise | at most 200 uV rms | extracted core, schematic reference, DAC, divider and buffer | 96.8 uV (slow_hot) | 74.0 to 96.8 uV |
| Supply current, f0 at 1 MHz, nearest code by search (typ) | at most 300 uA | extracted core, schematic reference, DAC, divider and buffer | 134.7 uA | |
| Model f0 against the filter, code 64 | within 2% | model against extracted core, schematic reference, DAC, divider and buffer | 0.39% (fast_hot) | 0.02 to 0.39% |

The project's own rows in `signoff/eista.toml` cover the reference, power-down and the trim. They were judged in the same run, with the specification's limits where it gives them.

| Figure | Limit | Netlist | Worst over corners | Range over corners |
| --- | --- | --- | --- | --- |
| Start-up from the supply ramp and wake-up from pd, refsel high (locked row `startup`) | at most 20 us | extracted core, schematic reference, DAC, divider and buffer | 4.52 us (slow_cold) | 1.34 to 4.52 us |
| f0 with refsel high, trimmed once at 27 C, at the corner's temperature (`f0_one_trim`) | 0.97 to 1.03 MHz | same | 1.0209 MHz (fast_cold) | 997.9 kHz to 1.0209 MHz |
| Trimmed code against the nearest code by search (`trim_code_error`) | at most 1 | same | 1 (slow_hot) | 0 to 1 |
| Q at the trimmed code, refsel high (`q_reference`) | 0.636 to 0.778 | same | 0.710 (fast_cold) | 0.706 to 0.710 |
| f0 at code 14, refsel high (`f0_low_reach_reference`) | at most 700 kHz | same | 539 kHz (fast_cold) | 308 to 539 kHz |
| f0 at code 255, refsel high (`f0_high_reach_reference`) | at least 1.4 MHz | same | 1.548 MHz (slow_hot) | 1.548 to 2.544 MHz |
| Supply current, f0 at 1 MHz, refsel high (typ, `supply_current_reference`) | at most 300 uA | same | 154.9 uA | |
| Supply current with pd high, iref driven, both levels of refsel (`pd_current`) | at most 1 uA | same | 2.2 nA (fast_hot) | 0.03 to 2.2 nA |

The planted faults are caught in the same run. Conveyor 1's zp returned to vdd, in the core's netlist and in its layout script, moves the untrimmed f0 at typ to 1.373 MHz with the extracted core. The drains of the conveyor's Y-side copy legs tied to the rails, in its schematic and in the layout script, drop k to 0.33 and Q to 0.532 to 0.534 at every corner. The gate of the reference's start-up injector tied to vss in its schematic leaves the reference in its zero-current state, and row startup reads 30 us, the whole window, at every corner. One C2 unit wired to node a in the layout script fails LVS.

### Drawn core

![Drawn core](doc/eista_core.png)

The core is drawn by one Magic script, `layout/eista_core.tcl` (`make layout` writes `build/gds/eista_core.gds`, and `make layout-png` this picture). The two conveyors sit side by side in mirror image below the common-centroid array of MIM units. Its three columns of four units hold node a, node b and node a, so both nets centre on the middle of the array, and a ring of dummy strips tied to vss gives every unit a neighbour on each side. Each column's TopMetal2 line runs over its own units only, and a vss shield runs in every gap between the columns. In each conveyor the PMOS and NMOS pairs and the PMOS loads are split into half devices in common-centroid rows (dummy Y X Z Z X Y dummy, the right half mirrored), and the NMOS loads form one row with the diode in the middle. Each row has a dummy at each end.

| Figure | Value | Source |
| --- | --- | --- |
| Core size | 110.0 x 231.0 um, 25,406 um2 | signoff's area figure of `eista_core` |
| DRC (the kit's KLayout deck) | no violation | `signoff run signoff/eista_core.toml` after the array was redrawn |
| LVS | 64 devices and 6 ports match | same run |
| Wiring capacitance | 643 fF in all, with 160 fF from node a and 61 fF from node b to other nets beyond the MIM units, and 27 fF between a and b | extraction of the same run |
| LU.b, worst distance from N+ to a substrate tie | 4.5 um (limit 20 um) | `layout/check_rules.py`, run by `make check` |
| Wide-line spacing (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) | no violation | same script |

The kit's deck does not flag the space between two wide lines that face each other, so the project's own script measures it as well. That gap of the deck is listed in `signoff/pending`.

The `rx` bench measures both conveyors on the schematic as they are terminated in the core, fed by the DAC. Its figures below are from the same run.

| Figure (code 64) | typ | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| R1, conveyor 1 (kohm) | 22.61 | 19.74 | 27.11 | 17.83 | 25.46 |
| R2, conveyor 2 (kohm) | 22.30 | 19.44 | 26.83 | 17.49 | 25.18 |
| k, conveyor 1 (Z to the rails) | 1.026 | 1.028 | 1.018 | 1.041 | 1.020 |
| k, conveyor 2 (Z on node a) | 0.989 | 0.989 | 0.989 | 0.989 | 0.989 |

With refsel low the trimmed f0 is not held over temperature, because iref is constant and f0 follows mobility. At code 64, typical process and 3.3 V, f0 moves from 1.171 MHz at -40 C to 848 kHz at 85 C, and from 958 kHz at 3.0 V to 987 kHz at 3.6 V. With refsel high the same code gives 959.6 to 966.5 kHz from -40 to 85 C and 947 to 973 kHz from 3.0 to 3.6 V (`make drift`, extracted core with the schematic reference, DAC, divider and buffer, recorded in `doc/drift.txt`). A code trimmed with refsel low must be trimmed again after about 7 C or 0.5 V, while one trimmed with refsel high holds from -40 to 85 C and must be trimmed again only after a supply change of more than 0.2 V (datasheet, section Drift and trimming again).

A receiver that trims once, at 27 C and 3.3 V, may then run anywhere from 3.0 to 3.6 V. The `supply` bench does the same with refsel high at each corner's process and passives, and measures f0 at the trimmed code at the corner's temperature at 3.3 V and at 3.0 or 3.6 V. Its rows `f0_supply` (at most 1 %/V, the larger half-chord over 0.3 V) and `f0_one_trim_supply` (0.97 to 1.03 MHz) are not met yet and stand in `signoff/pending`. `signoff sim signoff/eista.toml supply` at the five corners, on the extracted core with the schematic reference, DAC, divider and buffer, gave 3.58 to 6.29 %/V, worst at fast_cold, and f0 from 983.0 kHz to 1.0337 MHz, above the window at fast_cold and 3.6 V.

At full scale, 3.0 V and the input held 0.1 V off vcm, every tail keeps its Vds above 4 UT + 50 mV and every mirror keeps 0.1 V above Vdsat at slow_cold and slow_hot in both modes. The smallest margin is 47.2 mV with refsel low and 34.2 mV with refsel high, both on the NMOS tail of conveyor 2 at slow_hot (`make headroom`, schematic core, recorded in `doc/headroom.txt`). At the crossing of ss transistors with bcs resistors and capacitors at 85 C, the reference gives 17.0 uA, and codes above 190 take both conveyors' tails below that limit (-62 mV at full scale). f0 at code 190 there is already 2.04 MHz, so neither the trim nor the reach rows use those codes, but the case is listed in `signoff/pending` until the tails are resized with the core's next layout.

Each block's shortest bench was also run at the crossings of the specification's ranges that the sign-off corners leave out: ss at -40 C and 3.6 V, ff at 85 C and 3.6 V, ss transistors with bcs resistors and capacitors and ff with wcs ones at -40 and 85 C, and sf and fs at -40 and 85 C (`make crossings`, recorded in `doc/crossings.txt`, the core extracted and the other blocks schematic). Every bench ran at every crossing. The core's Q stays within 0.707 to 0.709, the conveyor's R_x slope within -0.536 to -0.509 with k from 0.985 to 0.991, every tail and mirror margin of the conveyor's block testbench stays positive, the buffer's pole stays above 27 MHz with a gain above 0.995, vcm lies within 0.9 mV of vdd/2, and the reference's current spans 5.7 to 17.0 uA and moves by at most 0.52% from 3.0 to 3.6 V.

## Use

```
python3 -m pip install scipy pytest matplotlib klayout   # Python packages; numpy comes with the machine
export PDK_ROOT=/opt/pdk                                  # where ihp-sg13g2 is installed (the Makefile's default)
make          # netlists from the schematics, then the filter at typical with the schematic core: prints f0 and Q
make check    # the core's layout, pytest, the own rule script, then signoff run on each configuration in signoff/
```

`make layout` draws the core and `make layout-png` remakes its picture. `make headroom`, `make drift`, `make one-trim`, `make supply-links`, `make crossings`, `make calibrate`, `make model-codes`, `make trim-mismatch`, `make psrr`, `make offset`, `make recovery`, `make reference` and `make thd-amplitude` are the longer runs outside CI, each with its record in `doc/`, and `make plots` remakes the plots of the datasheet, and `make block-eista_cccii` (likewise for each cell) runs a cell's own testbench at typical. `.ci/run` installs what CI needs, calls `make check` and prints `signoff/pending`.

The project needs the machine's `signoff` command, which judges the benches against the specification's limits at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every limit that is not met yet, and every part of the specification that is not built, stands in `signoff/pending` with its reason.

The tools are ngspice, xschem, Magic and signoff with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and KLayout's Python module (matplotlib is installed for the plots).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V |
| in | input | Signal at vcm, 100 mV peak nominal, from a source of 1 kohm |
| out | output | Buffered output into a 2 pF ADC sampling load, 560 to 808 mV above vcm over the corners with a sigma of 8 mV over mismatch samples at typ (`make offset`, recorded in `doc/offset.txt`) |
| vcm | output | vdd/2 signal ground for the driving stage, for capacitive or gate loads only |
| iref | input | 10 uA reference current, sunk into the DAC while refsel is low. Left undriven with refsel high. A driven pin whose path is open is clamped about 0.5 V above vdd, so its current returns to vdd |
| b0..b7 | input | Trim code, CMOS levels referred to vdd. Codes below 14 are not used. The code is static. When and why it must be trimmed again is given in the datasheet, section Drift and trimming again |
| refsel | input | CMOS level referred to vdd. High: the on-chip reference feeds the DAC. Low: the iref pin does |
| pd | input | CMOS level referred to vdd. High: every block off, out and vcm held at vss, and the supply current is leakage only |

## Trim

The trim procedure (`eista/trim.py`) fits a second-order step response with offset and delay to one step at out, taken at code 64, and picks the used code whose f0 lies nearest 1 MHz by f0 proportional to code^ALPHA. The fitted f0 is divided by FIT_TO_PHASE, because the filter is not exactly second order and the fit reads a little above the -90 degree crossing that defines f0. Both constants are taken at the typical corner by `make calibrate`, which extracts the core with `signoff extract` and writes `eista/constants.py`. ALPHA = 0.5436 comes from the model over codes 32 to 128. The filter itself gave 0.5392 in the earlier `make calibrate` run that fitted the filter (Design notes, section Trim constants on the extracted core), and the same fit to the filter's f0 in `doc/model_codes.txt` at typ gives 0.5392 as well. FIT_TO_PHASE = 1.0065 is measured on the filter with the extracted core, because no second-order model gives it. The procedure refuses a record that is too short, unsorted, flat, falling or not finite, and a fit whose f0 no used code brings within 3% of 1 MHz by its own law (from code 64, outside 457.5 kHz to 2.353 MHz), whose Q lies outside 0.4 to 1.2 or whose residual exceeds 0.25% of the step. Where the law needs a code past 14 or 255 but the end code still lands within 3%, the end code is returned. It never returns a code outside 14 to 255.

## Files

| Path | Contents |
| --- | --- |
| `cells/` | xschem leaf cells: eista_cccii, eista_dac (typed out by `cells/eista_dac_sch.py`), eista_vcm, eista_buffer, eista_ref |
| `spice/` | SPICE levels above them: eista_core and eista |
| `layout/` | the core's Magic script, the own rule script for LU.b and wide-line spacing, and the script that draws its picture |
| `benches/` | ngspice testbenches of the sign-off, shared fixtures in `benches/lib/`, cell testbenches in `benches/blocks/`, the configuration of the crossing runs in `benches/crossings/`, and the benches, configuration and plot script of the datasheet in `benches/datasheet/` |
| `eista/` | the model and its bench, trim procedure, step fit and the measurements the benches use |
| `signoff/` | sign-off configurations of the filter (kind models) and of the drawn core (kind analog), the specification's limits and the pending list |
| `tests/` | pytest cases, their input records in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review table, design notes and the records of the runs outside CI |
