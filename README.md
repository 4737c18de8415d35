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
 iref, b7..b0 --> [eista_dac] --> ib1, ib2 (conveyor tails), ibuf (buffer)
```

With R1 and R2 the X-port resistances and k the conveyor's copy gain, f0 = 1 / (2 pi sqrt(C1 C2 R1 R2)) and Q = sqrt(C1 C2 R1 R2) / (C1 R1 + C2 R2 - k C2 R1). C1 = 2 C2, R1 = R2 and k = 1 give Q = 0.707.

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff run signoff/eista.toml` over the five corners of `signoff/eista.limits.toml` (typ, slow_cold, slow_hot, fast_cold, fast_hot) and ten mismatch samples at typ where the row asks for them. The verdict of that run is SIGNOFF OPEN: every row is met but `model_f0`, whose bench is not built.

| Figure | Limit | Schematic, worst over corners | Range over corners |
| --- | --- | --- | --- |
| f0 at code 64, untrimmed (typ) | 0.85 to 1.15 MHz | 979.3 kHz | |
| f0 after trim | 0.97 to 1.03 MHz | 995.8 kHz (slow_cold) | 995.8 kHz to 1.004 MHz |
| f0 after trim, 10 mismatch samples | 0.97 to 1.03 MHz | 1.0035 MHz | 996.9 kHz to 1.0035 MHz |
| Q at the trimmed code | 0.636 to 0.778 | 0.716 (fast_cold) | 0.712 to 0.716 |
| Q, 10 mismatch samples | 0.636 to 0.778 | 0.720 | 0.707 to 0.720 |
| f0 at code 14 | at most 700 kHz | 589 kHz (fast_cold) | 302 to 589 kHz |
| f0 at code 255 | at least 1.4 MHz | 1.509 MHz (slow_hot) | 1.509 to 2.779 MHz |
| Slope of log R_x against log bias | -0.6 to -0.4 | -0.563 (fast_hot) | -0.563 to -0.531 |
| Passband gain at 10 kHz | -2 to 0.5 dB | -0.20 dB | -0.20 to -0.18 dB |
| Attenuation at 10 MHz | at least 30 dB | 34.6 dB (fast_cold) | 34.6 to 45.7 dB |
| Step overshoot, codes 14 and 255 | at most 10% | 4.40% (fast_cold) | 4.12 to 4.40% |
| THD, 100 mV peak at 100 kHz, f0 at 1 MHz | at most -40 dBc (stretch -50) | -65.8 dBc (fast_cold) | -70.3 to -65.8 dBc |
| Output noise, 10 kHz to 1 MHz, from .noise | at most 200 uV rms | 96.3 uV (slow_hot) | 74.0 to 96.3 uV |
| Supply current, f0 at 1 MHz (typ) | at most 300 uA | 134.7 uA | |
| Model f0 against the transistors | within 2% | not built | |

The `rx` bench of the same run measures both conveyors as they are terminated in the core, fed by the DAC.

| Figure (code 64) | typ | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| R1, conveyor 1 (kohm) | 22.61 | 19.74 | 27.11 | 17.83 | 25.46 |
| R2, conveyor 2 (kohm) | 22.30 | 19.44 | 26.83 | 17.49 | 25.18 |
| k, conveyor 1 (Z to the rails) | 1.026 | 1.028 | 1.018 | 1.041 | 1.020 |
| k, conveyor 2 (Z on node a) | 0.989 | 0.989 | 0.989 | 0.989 | 0.989 |

The trimmed f0 is not held over temperature, because iref is constant and f0 follows mobility. At code 64, typical process and 3.3 V, f0 moves from 1.182 MHz at -40 C to 0.852 MHz at 85 C, about 0.25% per degree near 27 C (`make drift`, schematic, recorded in `doc/drift.txt`). A code therefore holds the 3% window only within about 9 C of the temperature at which it was trimmed, and must be trimmed again after a larger change of temperature.

At full scale, 3.0 V and the input held 0.1 V off vcm, every tail keeps its Vds above 4 UT + 50 mV and every mirror keeps 0.1 V above Vdsat at slow_cold and slow_hot. The smallest margin is 47.5 mV on the NMOS tail of conveyor 2 at slow_hot (`make headroom`, schematic, recorded in `doc/headroom.txt`).

## Use

```
make          # netlists from the schematics, then the filter at typical: prints f0 and Q
make check    # pytest, then signoff run on each configuration in signoff/
```

`make headroom`, `make drift` and `make calibrate` are the longer runs outside CI, and `make block-eista_cccii` (likewise for each cell) runs a cell's own testbench at typical. `.ci/run` installs what CI needs, calls `make check` and prints `signoff/pending`.

The project needs the machine's `signoff` command, which judges the benches against the specification's limits at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every limit that is not met yet, and every part of the specification that is not built, stands in `signoff/pending` with its reason.

The tools are ngspice, xschem and signoff with the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (matplotlib is installed for the plots).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V |
| in | input | Signal at vcm, 100 mV peak nominal, from a source of 1 kohm |
| out | output | Buffered output into a 2 pF ADC sampling load, at about vcm + 0.7 V |
| vcm | output | vdd/2 signal ground for the driving stage, for capacitive or gate loads only |
| iref | input | 10 uA reference current, sunk into the DAC |
| b0..b7 | input | Trim code, CMOS levels referred to vdd. Codes below 14 are not used. The code is static, but must be trimmed again after a change of more than about 9 C |

## Trim

The trim procedure (`eista/trim.py`) fits a second-order step response with offset and delay to one step at out, taken at code 64, and picks the used code whose f0 lies nearest 1 MHz by f0 proportional to code^ALPHA. The fitted f0 is divided by FIT_TO_PHASE, because the filter is not exactly second order and the fit reads a little above the -90 degree crossing that defines f0. Both constants come from schematic runs at the typical corner (`make calibrate`, which writes `eista/constants.py`): ALPHA = 0.543 and FIT_TO_PHASE = 1.0119. The procedure refuses a record that is too short, unsorted, flat, falling or not finite, and a fit whose f0 lies outside 0.35 to 2.6 MHz, whose Q lies outside 0.4 to 1.2 or whose residual exceeds 0.25% of the step. It never returns a code outside 14 to 255.

## Files

| Path | Contents |
| --- | --- |
| `cells/` | xschem leaf cells: eista_cccii, eista_dac (typed out by `cells/eista_dac_sch.py`), eista_vcm, eista_buffer |
| `spice/` | SPICE levels above them: eista_core and eista |
| `benches/` | ngspice testbenches of the sign-off, shared fixtures in `benches/lib/`, cell testbenches in `benches/blocks/` |
| `eista/` | trim procedure, step fit and the measurements the benches use |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest cases, and the planted fault in `tests/faults/` |
| `doc/` | design review table, design notes and the records of the runs outside CI |
