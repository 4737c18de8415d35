EISTA datasheet
===============

EISTA is a second-order low-pass filter for the low-IF receiver of a sub-GHz radio on IHP SG13G2. It sits between the mixer and a sampling ADC, and its corner frequency f0 is trimmed to 1 MHz within 3% by an 8-bit code. The biquad is built from two second-generation current-controlled conveyors (CCCII) and two grounded MIM capacitors, C1 = 10 pF on node a and C2 = 5 pF on node b. Each conveyor's X-port resistance falls as the inverse square root of its bias current, and one binary-weighted current DAC biases both conveyors, so f0 follows the code while Q stays at 0.707. An rppd divider provides the mid-supply signal ground vcm, and a PMOS source follower drives the 2 pF ADC load. The DAC's reference current comes either from the iref pin or from an on-chip constant-gm reference, with which f0 at a fixed code moves far less over temperature than with the pin's constant current. A power-down input turns every block off. Every device is sg13_hv.

.. image:: eista.png
   :width: 450

EISTA is delivered as one macro, ``eista``, with its GDS from ``make layout`` and its LEF in ``lef/eista.lef``. Each of its five leaves (the core with both conveyors, their bias mirrors, the MIM array and the NMOS that holds node a in power-down, the DAC, the reference, the divider and the buffer) is drawn by a Magic script of its own, and one more script places and wires them. The few gates that decode refsel and pd act on static levels only, so EISTA has no logic bench, logic model or digital flow.

Every figure below names its netlist and the run that made it. Every leaf is drawn, and every run of the whole filter simulates the extraction of every leaf inside the SPICE top level, which is given as *extracted leaves*. *Extracted core, schematic buffer on node b* is the core bench, which drives the core without the DAC and divider, *schematic* means schematics alone, and *model* means the Python model of ``eista/model.py`` fed by block simulations at the same corner. signoff's own tables call the runs of the whole filter schematic, because the conveyor cell of the R_x bench stays a schematic. The rows of the specification are from one ``.ci/run`` on a clean clone of commit e2a8ac7 with an empty HOME (``make check``), and the records in ``doc/`` name the make target and the commit that wrote them. The records of headroom, of the split of the supply coefficient by link and of the crossings build their own decks on the schematic leaves (with the extracted core for the crossings), and say so.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - in
     - input
     - signal around vcm, 100 mV peak nominal, from a source of 1 kohm
   * - out
     - output
     - buffered output into a 2 pF ADC sampling load. Its DC level lies 567 to 814 mV above vcm over the corners, with a sigma of 7 mV over 30 mismatch samples at typ (``make offset``, recorded in ``doc/offset.txt``)
   * - vcm
     - output
     - vdd/2 signal ground for the driving stage, for capacitive or gate loads only
   * - iref
     - input
     - 10 uA reference current, sunk into the DAC while refsel is low. Left undriven with refsel high
   * - b0 to b7
     - input
     - trim code, CMOS levels referred to vdd, static while the filter is in use. Codes 14 to 255 are used
   * - refsel
     - input
     - CMOS level referred to vdd. High: the on-chip reference feeds the DAC. Low: the iref pin does
   * - pd
     - input
     - CMOS level referred to vdd. High: power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Reference current at the iref pin, refsel low
     - 10 uA
   * - Source resistance at in
     - 1 kohm
   * - Load at out
     - 2 pF
   * - Input amplitude for THD of at most -40 dBc at every corner
     - up to 0.4 V peak at 100 kHz
   * - Trim codes
     - 14 to 255, nominal 64

The sign-off corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, wcs resistors and capacitors, 3.0 V, -40 C), slow_hot (ss, wcs, 3.0 V, 85 C), fast_cold (ff, bcs, 3.6 V, -40 C) and fast_hot (ff, bcs, 3.0 V, 85 C). Mismatch samples are drawn at typ with fixed seeds.

Interface
---------

The figures below describe EISTA as seen at its pins. They are taken at code 64 with in held at vcm through 1 kohm and the drive of the testbenches (1 kohm at in and at every logic pin, 2 pF at out, 10 uA into iref), with refsel low unless a row names refsel high. Every figure comes from the extracted leaves, by ``make interface`` (benches out_range, load, pins, iref and supply_codes of ``benches/datasheet/eista_datasheet.toml``) at commit 86eb3d7, recorded in ``doc/interface.txt``. The target took 23 minutes with two runs at a time, the layout included.

.. list-table::
   :header-rows: 1
   :widths: 24 18 12 26 20

   * - Item
     - Condition
     - typ
     - Over the five corners
     - Run
   * - out DC level above vcm
     - refsel low
     - 691 mV
     - 567 (fast_hot) to 814 mV (slow_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - out DC level above vcm
     - refsel high
     - 690 mV
     - 605 (fast_hot) to 782 mV (slow_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - out DC level above vss
     - both modes
     - 2.34 V
     - 2.07 (fast_hot) to 2.49 V (fast_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - out linear swing
     - both modes
     - 1.04 to 3.00 V
     - lower end 0.96 to 1.38 V, upper end 2.60 to 3.35 V, common to every corner 1.38 to 2.60 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Input common-mode range, whole filter
     - both modes
     - 0.32 to 2.33 V
     - lower end 0.20 to 0.68 V, upper end 1.94 to 2.70 V, common to every corner 0.68 to 1.94 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Input common-mode range, node b
     - both modes
     - 0.32 to 2.98 V
     - lower end 0.20 to 0.68 V, upper end 2.54 to 3.35 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Input capacitance at in
     - 100 kHz
     - 13.8 fF
     - 13.7 to 13.9 fF
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Largest capacitive load at out
     - f0 set to 1 MHz
     - 30 pF
     - 30 pF at every corner
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Smallest resistive load from out to vss
     - f0 set to 1 MHz
     - 100 kohm
     - 100 kohm at every corner
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - vcm source impedance, magnitude
     - 1 kHz, 100 kHz, 1 MHz
     - 54.2, 51.3, 15.1 kohm
     - 48.3 to 60.3, 46.6 to 55.6, 13.9 to 16.4 kohm
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - b0 to b7, threshold
     - worst of the eight pins
     - 0.65 to 0.80 V
     - 0.54 to 0.89 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - b0 to b7, VIL max and VIH min
     - worst of the eight pins
     - 0.50 and 1.02 V
     - VIL max 0.36 V (fast_hot), VIH min 1.13 V (slow_hot)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - refsel, threshold
     -
     - 1.66 V
     - 1.45 to 1.80 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - refsel, VIL max and VIH min
     -
     - 1.49 and 1.67 V
     - VIL max 1.34 V (slow_cold), VIH min 1.81 V (fast_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - pd, threshold
     -
     - 1.60 V
     - 1.40 to 1.73 V
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - pd, VIL max and VIH min
     -
     - 1.60 and 1.62 V
     - VIL max 1.40 V (slow_cold), VIH min 1.75 V (fast_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Input current of the logic pins
     - vss to vdd
     - at most 9.9 pA (b pins), 59 pA (pd)
     - at most 10.8 pA (b pins), below 0.01 pA (refsel), 364 pA (pd, fast_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - iref pin voltage
     - 10 uA sunk
     - 1.02 V
     - 0.95 (fast_hot) to 1.10 V (slow_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - iref current that the DAC follows
     - refsel low
     - 0.47 to 53.2 uA
     - upper end 34.8 (slow_hot) to 80.2 uA (fast_cold), common to every corner 0.49 to 34.8 uA
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - iref pin voltage over that range
     - refsel low
     - 0.63 to 1.59 V
     - 0.52 to 0.73 V at the lower end, 1.46 to 1.63 V at the upper end
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - f0 error per iref error, d ln f0 / d ln iref
     - iref 9.9 and 10.1 uA
     - 0.53
     - 0.51 to 0.54
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Supply current at codes 14, 64, 128, 255
     - refsel low
     - 84.7, 135.0, 198.5, 323.4 uA
     - at most 90.3, 141.5, 206.0, 332.7 uA (fast_cold)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Supply current at codes 14, 64, 128, 255
     - refsel high
     - 104.1, 153.1, 215.1, 337.0 uA
     - at most 154.9, 232.9, 331.5, 524.6 uA (fast_hot)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7
   * - Largest supply current over codes, corners and modes
     - code 255
     - 337.0 uA
     - 524.6 uA (fast_hot, refsel high)
     - ``make interface``, ``doc/interface.txt``, 86eb3d7

The DC levels of out and vcm are averaged over the last 5 us of a 20 us transient. For the ranges, in is swept from vss to vdd in 5 mV steps. The input common-mode range of the whole filter is the span of in around vcm over which the incremental gain from in to out stays within 10% of its value at vcm, and the linear swing is the range of out over that same span. The range at node b applies the same rule to the gain from in to node b, so it shows how far the core alone reaches before the buffer limits. The ends lie on the 5 mV grid. At slow_cold the whole filter is linear only up to 0.44 V above vcm, and at fast_hot with refsel high out is linear only up to 2.60 V. The input capacitance is the imaginary part of the current that the 1 kohm source feeds in, over 2 pi f times v(in). The vcm impedance is the magnitude of v(vcm) for 1 A of ac current into the pin, with the source of in referred to vcm as in every testbench. It is the same in both modes, so only refsel low is given.

For the load limits the code is set to the one whose f0 lies nearest 1 MHz by search, refsel is low, and loads are added at out. A load holds when the gain from the source to out at 10 kHz stays within 0.5 dB and the -3 dB frequency of out within 10% of their values with the 2 pF alone, and a 50 mV step at in overshoots by less than 10%. The figure is the heaviest load tried that holds together with every lighter one, from total capacitances of 2, 5, 10, 20, 30, 50 and 100 pF and from resistors of 1 Mohm, 200, 100, 70, 50 and 20 kohm to vss beside the 2 pF. The capacitive limit is set by the -3 dB frequency, which falls by 9.4% at 30 pF and by 20% at 50 pF (slow_hot). A resistor to vss draws its current from the buffer's PMOS current source. At 70 kohm the gain at out already falls by 1.2 to 2.6 dB more than with the 2 pF alone, and at 50 kohm the source can no longer hold out, which collapses toward vss at every corner. A resistor to vcm would also load the divider, whose impedance is given above, so it is not rated.

Each logic pin is swept from vss to vdd in 10 mV steps through its 1 kohm, with the other pins at code 64 and refsel and pd low. A code pin is judged by the supply current, which steps by that bit's share of the DAC current. refsel and pd both gate the pass device between the iref pin and the DAC, so they are judged by the current into the iref pin. For those two sweeps the pin is fed from 2 V through 100 kohm, about 10 uA, because the 10 uA source would push the opened pin above vdd. The threshold is the level at which the current has made half of its step, VIL max the level at which it has made 10% and VIH min the level at which it last rises through 90%. For the code pins the lowest VIL, the range of thresholds and the highest VIH of the eight pins are given. The input current is the largest current into the pin through its 1 kohm over the sweep. Note that pd also drives the gates of the DAC, divider and buffer, whose thresholds are not measured separately.

The iref pin is swept from 0.2 to 100 uA with refsel low. The DAC is taken to follow the pin current where the supply current less the pin current grows with it at a slope within 10% of the slope at 10 uA, which is about 10.5 at typ. The lower end is the start of the sweep at every corner. The pin current includes the 10 Mohm of the testbench fixture to vdd, about 0.2 uA. f0 is taken at node b as the -90 degree crossing at 9.9 and 10.1 uA.

The supply current is drawn from vdd and includes the 10 uA of the iref source with refsel low. It is averaged over the last 10 us of a 20 us transient. With refsel high the reference sets the DAC current, which is highest at fast_hot, so the largest current over every code, corner and mode is found at full scale there. That code is far above the trimmed codes with refsel high (42 to 105).

Characteristics
---------------

Each row of the specification, from the CI run on commit e2a8ac7, on the extracted leaves. The margin is the distance from the worst figure to its limit. f0 and Q are taken at node b, ahead of the buffer. f0 is the frequency at which the phase of v(b) against the source is -90 degrees, and Q is the gain from the source to node b at f0 over the gain at 10 kHz. The passband gain and the stopband attenuation are taken at out. The -3 dB frequency of out itself, which includes the buffer's pole, is 972.5 kHz at typ, 1.0230 MHz at slow_cold, 741.0 kHz at slow_hot, 1.3584 MHz at fast_cold and 956.4 kHz at fast_hot at code 64 (f3db_hz of bench ac in the same run), within 0.5% of f0 at node b. The nearest code by search is the used code whose f0 lies nearest 1 MHz, found by bisection over ac runs (``benches/lib/search.inc``). It is not the trimmed code, which only the trim bench gives.

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 12 10 10 18 12 8

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Margin
     - Corner
     - Range over corners
     - Netlist
     - Bench
   * - f0, untrimmed
     - code 64, typ
     - 0.85 to 1.15 MHz
     - 972.1 kHz
     - 122.1 kHz
     - typ
     - typ only
     - extracted leaves
     - ac
   * - Passband gain
     - 10 kHz, source to out, code 64
     - -2 to 0.5 dB
     - -0.205 dB
     - 0.705 dB
     - fast_cold
     - -0.231 dB to -0.205 dB
     - extracted leaves
     - ac
   * - Stopband attenuation
     - 10 MHz against 10 kHz, code 64
     - at least 30 dB
     - 34.9 dB
     - 4.9 dB
     - fast_cold
     - 34.9 dB to 45.7 dB
     - extracted leaves
     - ac
   * - f0, trimmed
     - one step at code 64, then the trim
     - 0.97 to 1.03 MHz
     - 1.0080 MHz
     - 22.0 kHz
     - fast_cold
     - 993.5 kHz to 1.0080 MHz
     - extracted leaves
     - trim
   * - f0, trimmed, mismatch
     - 10 samples at typ
     - 0.97 to 1.03 MHz
     - 1.0038 MHz
     - 26.2 kHz
     - sample 10
     - 996.8 kHz to 1.0038 MHz
     - extracted leaves
     - trim
   * - f0 at the lowest used code
     - code 14
     - at most 700 kHz
     - 579.0 kHz
     - 121.0 kHz
     - fast_cold
     - 301.9 kHz to 579.0 kHz
     - extracted leaves
     - range
   * - f0 at full scale
     - code 255
     - at least 1.4 MHz
     - 1.5159 MHz
     - 115.9 kHz
     - slow_hot
     - 1.5159 MHz to 2.7355 MHz
     - extracted leaves
     - range
   * - R_x law
     - slope of log R_x against log bias, codes 14 to 255
     - -0.6 to -0.4
     - -0.569
     - 0.031
     - fast_hot
     - -0.569 to -0.539
     - schematic conveyors, extracted DAC
     - rx
   * - Q
     - trimmed code
     - 0.6363 to 0.7777
     - 0.7111
     - 0.0666
     - fast_cold
     - 0.7063 to 0.7111
     - extracted leaves
     - trim
   * - Q, mismatch
     - trimmed code, 10 samples at typ
     - 0.6363 to 0.7777
     - 0.6984
     - 0.0621
     - sample 8
     - 0.6984 to 0.7146
     - extracted leaves
     - trim
   * - Q of the core alone
     - 10 uA per bias pin, buffer on node b
     - 0.6363 to 0.7777
     - 0.7121
     - 0.0656
     - fast_cold
     - 0.7081 to 0.7121
     - extracted core, schematic buffer on node b
     - core
   * - Step overshoot
     - codes 14 and 255
     - at most 10%
     - 4.31%
     - 5.69%
     - fast_cold
     - 3.98% to 4.31%
     - extracted leaves
     - step
   * - THD
     - 100 mV peak at 100 kHz, f0 at 1 MHz, nearest code by search
     - at most -40 dBc
     - -71.0 dBc
     - 31.0 dB
     - slow_cold
     - -75.7 dBc to -71.0 dBc
     - extracted leaves
     - thd
   * - THD, stretch
     - same
     - at most -50 dBc
     - -71.0 dBc
     - 21.0 dB
     - slow_cold
     - -75.7 dBc to -71.0 dBc
     - extracted leaves
     - thd
   * - Output noise
     - 10 kHz to 1 MHz, f0 at 1 MHz, nearest code by search, from .noise
     - at most 200 uV rms
     - 96.9 uV
     - 103.1 uV
     - slow_hot
     - 73.9 uV to 96.9 uV
     - extracted leaves
     - noise
   * - Supply current
     - f0 at 1 MHz, nearest code by search, typ
     - at most 300 uA
     - 138.0 uA
     - 162.0 uA
     - typ
     - typ only
     - extracted leaves
     - idd
   * - Model f0 against the filter
     - code 64, both at node b
     - within 2%
     - 0.88%
     - 1.12%
     - slow_hot
     - 0.43 to 0.88%
     - model against extracted leaves
     - model

Every row is from ``signoff/eista.toml`` except Q of the core alone, which is the row ``core_q`` of ``signoff/eista_core.toml``. In the CI run ``signoff/eista_core.toml`` ended SIGNOFF PASS and ``signoff/eista.toml`` ended SIGNOFF OPEN, because its row ``f0_supply`` is missed (4.28 %/V at fast_cold and 3.0 V against at most 1 %/V, section Drift and trimming again) and stands in ``signoff/pending``. Every other row of both was met. The R_x law is measured on the schematic conveyors as they are terminated in the core, fed by the DAC, because the extracted core is flat and its conveyors can't be driven alone.

Trim
----

The trim procedure (``eista/trim.py``) fits a second-order step response to one step at out taken at code 64, divides the fitted f0 by FIT_TO_PHASE = 1.0087 and picks the used code nearest 1 MHz by f0 proportional to code^ALPHA, with ALPHA = 0.5488. ALPHA comes from the model at typ over codes 32 to 128, its f0 read as the -90 degree crossing at node b, and FIT_TO_PHASE from the filter at typ, both on the extracted leaves and written into ``eista/constants.py`` by ``make calibrate`` (bench calibrate of ``benches/datasheet/eista_datasheet.toml``) at commit 36d52f6. The filter's own f0 at the same codes at typ gives 0.5442 (``make model-codes``, ``doc/model_codes.txt``), so the law of the model is 0.0046 steeper than the filter's, which moves a trim from code 64 to code 36 by about 0.3% of f0. With the model's pole frequency in place of the crossing and only the core extracted, ``make calibrate`` gave 0.5493 and 1.0088 at commit 505f5c3, and the trimmed codes of the trim bench stayed the same at every corner and both levels of refsel.

f0 error before and after trim at each corner, from the trim bench of the CI run on commit e2a8ac7 (extracted leaves):

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 64
     - Error before trim
     - Trimmed code
     - f0 after trim
     - Error after trim
     - Q after trim
   * - typ
     - 972.1 kHz
     - -2.79%
     - 67
     - 996.6 kHz
     - -0.34%
     - 0.7086
   * - slow_cold
     - 1.0243 MHz
     - +2.43%
     - 61
     - 998.3 kHz
     - -0.17%
     - 0.7074
   * - slow_hot
     - 742.2 kHz
     - -25.78%
     - 110
     - 993.5 kHz
     - -0.65%
     - 0.7063
   * - fast_cold
     - 1.3539 MHz
     - +35.39%
     - 37
     - 1.0080 MHz
     - +0.80%
     - 0.7111
   * - fast_hot
     - 954.8 kHz
     - -4.52%
     - 70
     - 1.0033 MHz
     - +0.33%
     - 0.7093

The trim bench also searches, at the same corner, for the used code whose f0 lies nearest 1 MHz, and the trimmed code lies within one code of it at every corner (row ``trim_code_error``): the two agree at three corners, at slow_hot the trim picks 110 where the search finds 111 and at fast_cold the trim picks 37 where the search finds 36. The procedure refuses a fit whose f0 no used code brings within 3% of 1 MHz by its law (from code 64, outside 454.2 kHz to 2.372 MHz) rather than clamping the code.

The untrimmed f0 at code 64 thus spreads from 742.2 kHz to 1.3539 MHz over the corners, a ratio of 1.82. The ten mismatch samples of the same CI run at typ spread it from 956.5 kHz to 987.4 kHz.

Over 100 fixed-seed mismatch samples at typ (``make trim-mismatch`` at commit 31fb9f2, bench trim, extracted leaves, recorded in ``doc/trim_mismatch.txt``), the untrimmed f0 at code 64 is 971.5 kHz on average with a sigma of 11.0 kHz (932.0 to 997.6 kHz). The trim picks codes 64 to 73, and the trimmed f0 is 1.0000 MHz on average with a sigma of 2.4 kHz (995.1 kHz to 1.0039 MHz). Q at the trimmed code is 0.7082 on average with a sigma of 0.0045 (0.6972 to 0.7197). The first ten samples give the same figures as the ten of the CI run.

The trim does not touch the output offset. With in held at vcm through 1 kohm and code 64, 30 fixed-seed mismatch samples at typ give the offsets below (``make offset`` at commit b107c74, extracted leaves, recorded in ``doc/offset.txt``). out sits one source-follower Vsg above node b, so its offset from vcm is mostly that level shift.

.. list-table::
   :header-rows: 1

   * - Offset from vcm (mV)
     - Mean, 30 samples
     - Sigma
     - Range of the samples
     - Over the five corners, no mismatch
   * - Node b (core)
     - 2.08
     - 6.53
     - -11.26 to 12.63
     - 0.42 to 3.21
   * - out
     - 691.48
     - 6.77
     - 678.36 to 702.11
     - 566.50 (fast_hot) to 814.16 (slow_cold)

Trim in a receiver
------------------

In a receiver the trim sees only what the ADC gives it: the step at out, sampled and quantized, with the filter's own noise on it. The system must provide the following for one trim, with code 64 set and the filter settled before the ADC record opens.

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Step
     - 200 mV from vcm at in, from the 1 kohm source, with an edge of 10 ns
   * - ADC rate
     - at least 20 MS/s, or 10 MS/s with a 10 us record
   * - ADC resolution
     - at least 12 bits over a 1 V range that holds out and the step (vcm + 0.2 V to vcm + 1.2 V was used), or 10 bits where the noise at out is the filter's own alone
   * - Record
     - opens 1 us before the step and runs at least 5 us past it, with at least 64 samples
   * - Time per trim
     - 6 us of record (11 us at 10 MS/s), after the filter has settled at code 64
   * - Computation
     - one 5-parameter least-squares fit of a second-order step to at most 441 samples, at most 70 evaluations of the step model over the record, under 8 ms of CPU time in Python
   * - Noise at out
     - up to twice the filter's own, 200 to 243 uV rms from 10 kHz to 50 MHz

The fit refuses a record shorter than 64 samples, one that ends less than two periods of the untrimmed f0 after the step (2.7 us at slow_hot, where f0 at code 64 is 742 kHz), and one whose fit leaves more than 0.25% of the step in rms. The last bound sets the step's amplitude. The filter's own noise at out is 100 to 122 uV rms from 10 kHz to 50 MHz over the three corners, about 0.2% of a 50 mV step, so the 50 mV step of the trim bench holds the window only at 14 bits and is refused at twice that noise. At 8 bits the noise is smaller than one LSB and the ADC's error does not average out. Records of 2.5 and 5 us are then refused, but 10 us records of the 200 mV step pass the fit and land up to +5.2% off (fast_cold), outside the window. A 200 mV step lowers the fitted f0 by 0.6 to 0.8% against the 50 mV step, because of the filter's large-signal response, and moves the code by up to two steps (110 to 112 at slow_hot). The results below include this.

The trim was run at typ, fast_cold and slow_hot (``make sampled-trim``, bench ``sampled_trim`` of ``benches/datasheet/eista_datasheet.toml`` at commit e7a3383, with ALPHA = 0.5488 and FIT_TO_PHASE = 1.0087, extracted leaves, recorded in ``doc/sampled_trim.txt``). The filter's noise was added in the transient as one PWL source in series with out for each of four seeds. Each waveform carries, in every frequency bin from 10 kHz to 50 MHz, the power of the .noise density at out of the same corner and code, at a seeded phase, and its rms lies within 0.33% of the .noise integral over that band. The density from 50 to 100 MHz, left out, adds 19 to 21 uV rms. An ideal ADC at 5, 10, 20 and 40 MS/s and 8, 10, 12 and 14 bits sampled each record at a seeded clock phase, and f0 at each trimmed code was taken from AC on the transistors of the same corner. A configuration holds when every corner and seed lands within 2% of 1 MHz, which leaves 1% of the window for drift. On the 50 mV step itself, without sampling or noise, the trim picks 67, 37 and 110 at typ, fast_cold and slow_hot, as the trim bench does, and on the 200 mV step 68, 37 and 112.

.. list-table::
   :header-rows: 1

   * - Step
     - Noise at out
     - Rate, resolution, record past the step
     - Worst error, every corner and seed
     - Holds
   * - 200 mV
     - own
     - 20 or 40 MS/s, 10 to 14 bits, 5 or 10 us
     - +1.26% (typ)
     - yes
   * - 200 mV
     - own
     - 10 MS/s, 10 to 14 bits, 10 us
     - +1.26% (typ)
     - yes
   * - 200 mV
     - twice own
     - 20 MS/s, 10 to 14 bits, or 40 MS/s, 12 or 14 bits, 5 or 10 us, or 40 MS/s, 10 bits, 10 us
     - +1.26% (typ)
     - yes
   * - 200 mV
     - twice own
     - 40 MS/s, 10 bits, 5 us
     - +2.31% (fast_cold, one seed)
     - no, beyond 2%
   * - 200 mV
     - four times own
     - 20 or 40 MS/s, 10 to 14 bits, 5 or 10 us
     - +2.31% (fast_cold)
     - no, beyond 2% or refused
   * - 200 mV
     - any
     - 2.5 us at any rate, or 5 MS/s
     - none, refused at slow_hot or everywhere
     - no
   * - 50 mV
     - own
     - 20 or 40 MS/s, 14 bits, 5 or 10 us
     - +1.26% (typ)
     - yes
   * - 50 mV
     - own
     - 20 or 40 MS/s, 12 bits, 5 or 10 us
     - +1.26% (typ), some seeds refused
     - no
   * - 50 mV
     - twice own
     - any
     - refused in most seeds
     - no
   * - either
     - any
     - 8 bits
     - refused, or up to +5.2% (fast_cold)
     - no

At fast_cold the code lies near 37, where one code moves f0 by 1.5%, so a noise error of one code there costs up to 2.3%. Each trim fits one step. Averaging several steps would lower the noise against the step, but it is not part of the procedure.

Drift and trimming again
------------------------

With refsel low the DAC copies the constant current of the iref pin, so f0 at a fixed code follows the mobility of the pair devices. With refsel high the reference's current goes as 1 / (mu Cox R^2), which holds the gm of the pair devices to its resistor, and f0 at a fixed code hardly moves with temperature. In both modes f0 rises with the supply, because the conveyors' pair devices and bias mirrors see a drain voltage that follows vdd/2 (design notes, section f0 against supply after one trim at 3.3 V). The table gives f0 at code 64, typical process, against temperature at 3.3 V and against supply at 27 C, from the filter (bench ac of ``signoff/eista.toml``, extracted leaves) and from the model (bench model_drift of ``benches/datasheet/eista_datasheet.toml``, fed by the blocks alone at the same mode, temperature and supply). With refsel high the model's DAC takes the reference's current from the reference's own block simulation at that temperature and supply (7.11 uA at -40 C, 9.97 uA at 27 C and 3.3 V). Both come from ``make drift`` at commit d454cb9, recorded in ``doc/drift.txt`` and plotted below. The model reads 0.46 to 0.91% low in both modes.

.. list-table::
   :header-rows: 1

   * - Condition
     - refsel low, filter (kHz)
     - Change
     - refsel low, model (kHz)
     - refsel high, filter (kHz)
     - Change
     - refsel high, model (kHz)
   * - -40 C
     - 1172.3
     - +20.60%
     - 1166.9
     - 964.8
     - +0.61%
     - 957.7
   * - 0 C
     - 1044.0
     - +7.40%
     - 1037.3
     - 958.4
     - -0.05%
     - 951.4
   * - 20 C
     - 989.8
     - +1.82%
     - 982.7
     - 958.6
     - -0.04%
     - 951.4
   * - 27 C, 3.3 V
     - 972.1
     - -
     - 964.9
     - 958.9
     - -
     - 951.7
   * - 35 C
     - 952.6
     - -2.01%
     - 945.3
     - 959.5
     - +0.06%
     - 952.2
   * - 55 C
     - 907.0
     - -6.69%
     - 899.6
     - 961.5
     - +0.26%
     - 953.9
   * - 85 C
     - 846.1
     - -12.96%
     - 838.4
     - 965.2
     - +0.65%
     - 957.1
   * - 3.0 V
     - 961.7
     - -1.07%
     - 954.9
     - 949.6
     - -0.97%
     - 942.7
   * - 3.6 V
     - 981.9
     - +1.01%
     - 974.4
     - 967.7
     - +0.92%
     - 960.2

.. image:: drift.png

The model also predicts f0 after one trim. In each mode it picks the code whose f0 it reads nearest 1 MHz at 27 C and 3.3 V (code 68 with refsel low, 70 with refsel high at typ), and gives f0 with that code at the temperature and supply of the row. The filter with the same code is given beside it, in % from 1 MHz (same run). The model's error carries over, so the filter lies 0.6 to 0.8% above the model's prediction everywhere. With refsel low the model predicts the 20% swing over temperature that makes a re-trim necessary, and with refsel high the small drift that one trim leaves.

.. list-table::
   :header-rows: 1

   * - Condition
     - refsel low, model
     - refsel low, filter
     - refsel high, model
     - refsel high, filter
   * - -40 C
     - +20.54%
     - +21.06%
     - +0.60%
     - +1.27%
   * - 0 C
     - +7.20%
     - +7.87%
     - -0.06%
     - +0.63%
   * - 20 C
     - +1.58%
     - +2.28%
     - -0.07%
     - +0.64%
   * - 27 C, 3.3 V
     - -0.26%
     - +0.46%
     - -0.04%
     - +0.68%
   * - 35 C
     - -2.28%
     - -1.55%
     - +0.00%
     - +0.73%
   * - 55 C
     - -6.99%
     - -6.24%
     - +0.16%
     - +0.93%
   * - 85 C
     - -13.29%
     - -12.52%
     - +0.48%
     - +1.29%
   * - 3.0 V
     - -1.28%
     - -0.60%
     - -0.97%
     - -0.29%
   * - 3.6 V
     - +0.72%
     - +1.46%
     - +0.84%
     - +1.58%

With refsel high one trim at 27 C and 3.3 V does not hold every chip within the window over the specification's range. The table's trims use the trim bench's 50 mV step with no mismatch. It gives the error of f0 from 1 MHz when the trim procedure is run once at 27 C and 3.3 V at the process and passive corner of the row, and the filter is then used at the temperature and supply of the column (``make one-trim``, bench supply of ``signoff/eista.toml`` at commit e7a3383, extracted leaves, recorded in ``doc/one_trim.txt``). The slow and fast rows cover the four sign-off corners outside typ. Every entry lies within -1.36% and +2.08%. One trim at 27 C and 3.3 V was seen to leave the window at -40 C and 3.6 V in two cases. One is ff transistors with bcs passives, when the trim takes the 200 mV step of section Trim in a receiver. The other is fixed-seed mismatch samples at tt and at ff with bcs passives, with either step.

.. list-table::
   :header-rows: 1

   * - Process and passives
     - -40 C, 3.0 V
     - -40 C, 3.6 V
     - 27 C, 3.0 V
     - 27 C, 3.6 V
     - 85 C, 3.0 V
     - 85 C, 3.6 V
   * - tt, typ passives (typ)
     - -0.76%
     - +1.65%
     - -1.06%
     - +0.80%
     - -0.31%
     - +1.32%
   * - ss, wcs passives (slow corners)
     - -1.27%
     - +1.03%
     - -1.36%
     - +0.43%
     - -0.62%
     - +0.96%
   * - ff, bcs passives (fast corners)
     - -0.48%
     - +2.08%
     - -1.14%
     - +0.82%
     - -0.50%
     - +1.19%

The rule for trimming again is given below for each mode. A trimmed code leaves f0 within 0.80% of 1 MHz at every corner (trim bench of the CI run on commit e2a8ac7), and the rest of the 3% window is left for later changes.

.. list-table::
   :header-rows: 1

   * - Mode
     - Change since the trim
     - f0 moves
     - Trim again
   * - refsel low
     - temperature rises
     - falls by 0.22 to 0.26% per degree
     - after about 9 C
   * - refsel low
     - temperature falls
     - rises by 0.26% per degree near 27 C and up to 0.33% per degree below 0 C
     - after about 7 C
   * - refsel low
     - supply rises or falls
     - rises by 3.4% per volt above 3.3 V and falls by 3.6% per volt below it (typ)
     - not for the supply alone within 3.0 to 3.6 V, but the supply's share adds to the temperature's
   * - refsel high
     - temperature or supply, from a trim at 27 C and 3.3 V
     - rises with the supply by 2.5 to 4.3% per volt at the trimmed code, and moves less than 0.7% over temperature at typ
     - after a change of temperature or supply since the trim

With refsel low both conditions add up, and the code must be trimmed again once 0.33% per degree of temperature change plus 3.6% per volt of supply change since the trim exceeds what the trim left of the window. The supply coefficient with refsel high misses the project's 1 %/V row ``f0_supply`` (``signoff/pending``).

Reference and power-down
------------------------

The reference (``cells/eista_ref.sch``) is a constant-gm loop with K = 4. Its NMOS pair, of 1.15 um channels at the current density of the conveyors' NMOS pair devices, sets the loop current so that the gm of its diode device equals 1 / R_s, and R_s is about 8 kohm of rppd in series with about 2.4 kohm of rhigh. The rhigh section gives R_s a negative temperature coefficient, which cancels what the pair devices add to the drift beyond the constant-gm law. Both halves of the loop are cascoded, so its current moves by at most 0.46% from 3.0 to 3.6 V. Two gates decode the pins, and the mode selects the DAC's reference input:

.. list-table::
   :header-rows: 1

   * - refsel
     - pd
     - DAC reference input
     - Reference
     - iref pin
   * - low
     - low
     - the iref pin, through an NMOS switch
     - off, its loop open
     - sunk into the DAC
   * - high
     - low
     - the reference, 10 uA at typ
     - on
     - open
   * - either
     - high
     - held at vss, and the DAC holds its outputs at vdd, so both conveyors and the buffer are off
     - off, its loop open
     - open

A driven iref pin whose path is open rises until a PMOS clamp returns its current to vdd, 0.50 to 0.64 V above vdd (bench pd of the CI run on commit e2a8ac7). The clamp's drain is a p+ diffusion in the n-well, so part of that current can reach the substrate through the parasitic vertical PNP, which the kit's models do not hold. The system should therefore turn the iref source off while refsel or pd is high.

The reference alone into the DAC's reference diode gives the figures below (``make reference`` at commit 805ac76, schematic, because the bench probes its devices by name, recorded in ``doc/reference.txt``). Its current goes as 1 / (mu Cox R_s^2) and spans 5.9 to 16.0 uA over the corners, and f0 at code 64 spans 763 kHz to 1.250 MHz, so the trimmed codes lie between 42 and 105 (trim bench of the CI run on commit e2a8ac7 with refsel high, extracted leaves). The start-up circuit injects into the loop only while the loop is off and the block is on, and in steady state its injector leaks at most 1.5 pA into the loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (uA)
     - Change from 3.0 to 3.6 V
     - Supply current with its output (uA)
     - Start-up pull-up (uA)
     - Injector, running (pA)
   * - typ
     - 9.98
     - 0.23%
     - 31.06
     - 1.13
     - 0.01
   * - slow_cold
     - 5.91
     - 0.46%
     - 18.75
     - 1.03
     - 0.00
   * - slow_hot
     - 10.89
     - 0.18%
     - 33.38
     - 0.72
     - 0.24
   * - fast_cold
     - 8.82
     - 0.34%
     - 28.26
     - 1.80
     - 0.00
   * - fast_hot
     - 16.01
     - 0.14%
     - 48.87
     - 0.84
     - 1.51

With pd high, out is held at vss by an NMOS in the buffer and vcm by an NMOS in the divider, whose string is opened at both ends, and the DAC's reference input is held at vss. The buffer also holds its input, node b, at vss, and the core holds node a at vss with an NMOS between the two conveyors. The DAC holds its outputs and the drain of each unit at vdd, so every tail and mirror of the conveyors and the buffer is off, and the reference holds each node of its loop at a rail whenever it is off. No node is then left to leakage, and ngspice's dc analysis finds the operating point with pd high without its transient fallback: at the five corners and both levels of refsel in the CI run on commit e2a8ac7 and at the ten crossings of ``make crossings`` (``doc/crossings.txt``, 11 runs by Newton's method and 9 by gmin stepping). The supply current with iref still driven is given below for both levels of refsel (bench pd of the CI run on commit e2a8ac7, extracted leaves, averaged over the last 20 us of a 200 us transient that starts from that operating point).

.. list-table::
   :header-rows: 1

   * - Corner
     - refsel low (nA)
     - refsel high (nA)
   * - typ
     - 0.028
     - 0.028
   * - slow_cold
     - 0.0011
     - 0.0011
   * - slow_hot
     - 0.32
     - 0.32
   * - fast_cold
     - 0.15
     - 0.15
   * - fast_hot
     - 1.99
     - 2.00

Start-up and wake-up are given with refsel high, where the reference must start on its own (bench startup of the CI run on commit e2a8ac7, row ``startup``, extracted leaves). vdd rises from zero to its corner value in 10 us with every node at zero volts, and pd is raised at 55 us and lowered at 65 us. The settling time runs from the end of the ramp, or from pd falling, until out is last outside 5 mV of the running operating point, which the same deck finds with a .nodeset on the reference's gates. Each of the two windows is 45 us long, and a filter that never settles reads the whole window.

.. list-table::
   :header-rows: 1

   * - Corner
     - out, running (V)
     - Start-up (us)
     - Wake-up from pd (us)
   * - typ
     - 2.339
     - 1.81
     - 3.92
   * - slow_cold
     - 2.281
     - 2.22
     - 5.92
   * - slow_hot
     - 2.193
     - 2.29
     - 4.71
   * - fast_cold
     - 2.482
     - 1.38
     - 3.82
   * - fast_hot
     - 2.105
     - 1.34
     - 3.26

One trim with refsel high is given below (bench one_trim of the CI run on commit e2a8ac7, row ``f0_one_trim``, extracted leaves). The trim procedure runs once at 27 C at the corner's own process and supply, and f0 is then taken with that code at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code trimmed at 27 C
     - f0 at 27 C
     - f0 at the corner's temperature
     - Error
     - Q
   * - typ
     - 69
     - 999.0 kHz
     - 999.0 kHz
     - -0.10%
     - 0.7086
   * - slow_cold
     - 105
     - 996.5 kHz
     - 997.5 kHz
     - -0.25%
     - 0.7074
   * - slow_hot
     - 105
     - 996.5 kHz
     - 1.0038 MHz
     - +0.38%
     - 0.7063
   * - fast_cold
     - 43
     - 995.6 kHz
     - 1.0076 MHz
     - +0.76%
     - 0.7112
   * - fast_hot
     - 45
     - 1.0011 MHz
     - 1.0079 MHz
     - +0.79%
     - 0.7092

With refsel high the rows of the specification that the reference could move are judged once more at the corner's own temperature (rows ``q_reference``, ``f0_low_reach_reference``, ``f0_high_reach_reference`` and ``supply_current_reference`` of the CI run on commit e2a8ac7, extracted leaves): Q at the trimmed code is 0.7063 to 0.7112, f0 at code 14 is 308.9 to 528.3 kHz, f0 at full scale 1.564 to 2.541 MHz, and the supply current at typ with f0 set to 1 MHz is 158.0 uA.

Power and supply rejection
--------------------------

The supply current is 138.0 uA at typ, 3.3 V and 27 C with f0 set to 1 MHz at the nearest code by search (code 67, bench idd of the CI run on commit e2a8ac7, extracted leaves), against the specification's 300 uA. The testbench draws iref (10 uA) from vdd as well, so it is included. With refsel high the reference's own branches add about 21 uA (``doc/reference.txt``), and the supply current is 158.0 uA (code 69, bench idd of the same run with refsel high). The largest supply current over every code, corner and mode is 524.6 uA, at full scale at fast_hot with refsel high (section Interface). With pd high it is at most 2.0 nA (section Reference and power-down).

Supply rejection is given at out relative to vcm, with 1 V of ripple on vdd, in held at vcm through 1 kohm and f0 set to 1 MHz at the nearest code by search (``make psrr`` at commit e7a3383, extracted leaves, recorded in ``doc/psrr.txt``). The code pins that are high follow vdd, as logic on the same supply would.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nearest code by search
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
   * - typ
     - 67
     - -43.20
     - -24.16
     - -16.00
   * - slow_cold
     - 61
     - -43.31
     - -24.61
     - -17.69
   * - slow_hot
     - 111
     - -43.29
     - -24.78
     - -17.96
   * - fast_cold
     - 36
     - -43.02
     - -23.79
     - -14.13
   * - fast_hot
     - 70
     - -43.15
     - -23.97
     - -14.38

A ripple of 10 mV on vdd at 100 kHz therefore appears as about 0.6 mV at out relative to vcm, and one at 1 MHz as 1.3 to 2.0 mV.

Linearity
---------

THD of out for a 100 kHz sine from the source, fed to in through 1 kohm, f0 set to 1 MHz at the nearest code by search, harmonics 2 to 10 over five whole periods (``make thd-amplitude`` at commit 31fb9f2, extracted leaves, recorded in ``doc/thd_amplitude.txt``). The input is rated at 0.4 V peak, where the worst THD is -47.95 dBc (slow_cold), 8.0 dB inside the -40 dBc limit. 0.5 V peak misses the limit at slow_cold (-39.86 dBc), where the schematic leaves still held it by 1.3 dB. At slow_cold out sits highest, 814 mV above vcm on a 3.0 V supply (section Interface), so the signal peaks take the buffer's current source out of saturation. THD there rises from -47.95 dBc at 0.4 V to -34.53 dBc at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Amplitude (V peak)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 0.1
     - -75.39
     - -70.97
     - -74.37
     - -71.51
     - -75.67
   * - 0.2
     - -69.27
     - -63.98
     - -67.13
     - -65.45
     - -69.44
   * - 0.3
     - -65.54
     - -57.34
     - -60.69
     - -61.86
     - -65.40
   * - 0.4
     - -62.56
     - -47.95
     - -52.68
     - -59.25
     - -61.62
   * - 0.5
     - -59.27
     - -39.86
     - -44.37
     - -57.17
     - -56.27
   * - 0.6
     - -53.62
     - -34.53
     - -37.96
     - -55.35
     - -48.59

THD is given in dBc. The code at each corner is the nearest code by search (67, 61, 111, 36 and 70). At slow_hot it is one above the trimmed code (110), and at fast_cold one below it (37).

.. image:: thd_spectrum.png
   :width: 480

Response and noise
------------------

.. image:: response.png
   :width: 480

.. image:: step.png
   :width: 480

.. image:: noise_density.png
   :width: 480

The plots are made by ``make plots`` (``benches/datasheet/plot.py``) from the benches response, step, thd and noise_density of ``benches/datasheet/eista_datasheet.toml`` at typ (and slow_hot for the noise density), all on the extracted leaves at commit 8bfad55. Each plot names its run and commit below its axes. The output noise density is estimated from .noise. It rises toward low frequencies, where flicker noise adds to the thermal floor.

Recovery
--------

A transient ramps vdd and iref from zero over 10 us with code 64 applied and in held at vcm, each through 1 kohm. The code pins are then switched through 1 kohm with 10 ns edges, from 64 to 255 at 30 us, to 14 at 45 us and back to 64 at 60 us (``make recovery`` at commit e7a3383, extracted leaves, recorded in ``doc/recovery.txt``). Settling is counted from the end of the ramp, or from the code edge, until out stays within 1 mV of its final level. The excursion is the largest distance of out from that level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (us, mV)
     - 64 to 255 (us, mV)
     - 255 to 14 (us, mV)
     - 14 to 64 (us, mV)
   * - typ
     - 2.72, 133.1
     - 1.88, 46.0
     - 2.78, 45.5
     - 1.27, 15.2
   * - slow_cold
     - 3.22, 134.5
     - 1.64, 42.2
     - 2.43, 41.6
     - 1.10, 14.0
   * - slow_hot
     - 3.40, 153.8
     - 2.09, 46.9
     - 3.04, 49.1
     - 1.44, 15.6
   * - fast_cold
     - 2.12, 112.1
     - 1.68, 44.7
     - 2.45, 40.8
     - 1.11, 14.4
   * - fast_hot
     - 2.23, 109.2
     - 2.10, 46.9
     - 3.05, 47.6
     - 1.42, 15.7

A code step moves out by up to 49 mV, and a code change during reception costs up to 3.0 us of settling. With the DAC drawn the code steps move out by about a third more than with its schematic (34 mV from 64 to 255 at typ before), and the power-up is unchanged.

Model
-----

The model (``eista/model.py``) writes the node equations of the biquad with each X port as Z_x = R_x + s L_x, each follower's gain g_x (1 - s tau_x) from Y to X, conveyor 2's copy gain k, and the delay tau of the copied current through conveyor 2's follower and Z mirror::

   v_b / v_in = g1 (1 - s tau1) g2 (1 - s tau2) / D(s)
   D(s)       = (1 + s C1 Z1) (1 + s C2 Z2) - g2 k (1 - s tau) s C2 Z1

f0 is the frequency at which the phase of v_b / v_in is -90 degrees, and Q the gain there over the gain at 10 kHz, exactly as the benches read them on the filter. The pole frequency 1 / (2 pi sqrt(a2)) of D(s) = 1 + a1 s + a2 s^2 + ... lies 0.66 to 0.74% above that crossing at the five corners, because the follower delays add phase, and the model bench prints it as ``f0_pole_hz``. The buffer adds its gain and one pole between node b and out.

The model bench (``eista/model_bench.py``, bench ``model`` of ``signoff/eista.toml``) simulates the blocks alone at the corner: each conveyor as it is terminated in the core and fed by the DAC (X-port impedance fitted from 100 kHz to 2 MHz, follower gain and copy gain with their phase), the buffer (gain, pole and input capacitance) and one MIM unit. It reads the MIM units and the extracted wiring on nodes a and b from the netlist that signoff hands it. The output noise sums the densities of both X ports, conveyor 2's Z current (with its part that follows the X2 noise voltage), the buffer, the divider and the source resistor, each shaped by its own transfer to out and integrated from 10 kHz to 1 MHz. The same bench then runs the whole filter on the extracted leaves at the same code.

With refsel high the model carries the reference. The reference is simulated alone into the DAC's input at the corner, temperature and supply of the run, and the DAC in the block simulations is fed with that current. With ``--one-trim`` the bench also finds the code whose model f0 lies nearest 1 MHz at 27 C and 3.3 V in the same mode, and predicts f0 with that code at the run's temperature and supply (section Drift and trimming again).

Two rows judge the model at code 64 with refsel low, at every corner: ``model_f0`` (the specification's, within 2%) and the project's ``model_q`` (Q within 2%). The bench at the five corners gives the figures below (bench model of the CI run on commit e2a8ac7, model against the filter on the extracted leaves).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, model
     - f0, filter
     - Error
     - Q, model
     - Q, filter
     - Error
     - Gain at 10 kHz, model
     - Gain at 10 kHz, filter
     - Noise, model
     - Noise, filter
   * - typ
     - 964.9 kHz
     - 972.1 kHz
     - 0.74%
     - 0.7103
     - 0.7086
     - 0.24%
     - -0.183 dB
     - -0.213 dB
     - 85.6 uV
     - 86.0 uV
   * - slow_cold
     - 1.0199 MHz
     - 1.0243 MHz
     - 0.43%
     - 0.7095
     - 0.7073
     - 0.30%
     - -0.201 dB
     - -0.231 dB
     - 76.0 uV
     - 76.3 uV
   * - slow_hot
     - 735.7 kHz
     - 742.2 kHz
     - 0.88%
     - 0.7090
     - 0.7070
     - 0.28%
     - -0.197 dB
     - -0.230 dB
     - 97.3 uV
     - 97.8 uV
   * - fast_cold
     - 1.3476 MHz
     - 1.3539 MHz
     - 0.47%
     - 0.7120
     - 0.7107
     - 0.18%
     - -0.177 dB
     - -0.205 dB
     - 71.3 uV
     - 71.6 uV
   * - fast_hot
     - 946.6 kHz
     - 954.8 kHz
     - 0.86%
     - 0.7108
     - 0.7094
     - 0.20%
     - -0.192 dB
     - -0.224 dB
     - 93.4 uV
     - 93.9 uV

The model reads f0 0.43 to 0.88% low and Q 0.18 to 0.30% high (design notes, section Model f0 read at the pole, not at the crossing). The noise here is at code 64 over 10 kHz to 1 MHz, so it differs a little from the noise row, which first sets f0 to 1 MHz at the nearest code by search. With the MIM units alone, C1 and C2 would be 2.0% and 2.3% lower at typ and the model would read about 2.1% high. The capacitances it counts at typ are 10.245 pF on node a (eight MIM units and 206.2 fF of extracted wiring) and 5.124 pF on node b (four units, 92.3 fF of wiring and 12.2 fF of buffer input).

The planted model fault (the copy legs' drains tied to the rails) fails row q at every corner in the CI run, with Q from 0.528 to 0.529. The model bench was run on it once, at typ on a patched copy of commit 3469b63, when the model still read f0 and Q at its pole, whose circuit is that of the CI run (``signoff sim signoff/eista.toml model --corner typ``, tabled in the Design review, section Model fault). There k fell from 0.989 to 0.331, q_model from 0.705 to 0.528 and q_sim from 0.710 to 0.529, while f0 moved by less than 0.7%, from 971.1 to 977.5 kHz in the model and from 971.5 to 973.2 kHz on the filter.

The model and the filter were compared at every used code, at the five corners and in both modes (``make model-codes`` at commit 00037d6, model against the filter on the extracted leaves, recorded in ``doc/model_codes.txt``). The largest errors of each corner and mode are given below. The f0 error is largest at code 14 everywhere, where the model reads 1.43 to 2.38% low, and it falls below 0.5% toward full scale. At code 14 it passes 2% at fast_cold in both modes and at slow_cold with refsel high, and it stays within 2% from code 21 up at every corner. Q agrees within 0.35% at every code.

.. list-table::
   :header-rows: 1

   * - Corner
     - refsel
     - Largest f0 error
     - Largest Q error
   * - typ
     - low
     - 1.82% (code 14)
     - 0.28% (code 252)
   * - slow_cold
     - low
     - 1.82% (code 14)
     - 0.34% (code 255)
   * - slow_hot
     - low
     - 1.72% (code 14)
     - 0.33% (code 248)
   * - fast_cold
     - low
     - 2.02% (code 14)
     - 0.22% (code 209)
   * - fast_hot
     - low
     - 1.75% (code 14)
     - 0.25% (code 255)
   * - typ
     - high
     - 1.84% (code 14)
     - 0.28% (code 246)
   * - slow_cold
     - high
     - 2.38% (code 14)
     - 0.31% (code 250)
   * - slow_hot
     - high
     - 1.68% (code 14)
     - 0.34% (code 255)
   * - fast_cold
     - high
     - 2.19% (code 14)
     - 0.21% (code 232)
   * - fast_hot
     - high
     - 1.43% (code 14)
     - 0.30% (code 255)

The same run gives f0 against code at each corner. A receiver's trim lands on the code whose f0 lies nearest 1 MHz, which lies between codes 36 and 111 with refsel low and between 42 and 105 with refsel high.

f0 at node b of the filter in kHz, refsel low (iref pin at 10 uA):

.. list-table::
   :header-rows: 1

   * - Code
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 14
     - 402.6
     - 435.0
     - 301.9
     - 579.0
     - 386.6
   * - 16
     - 437.4
     - 471.3
     - 328.7
     - 626.9
     - 421.1
   * - 20
     - 501.0
     - 537.5
     - 377.7
     - 714.2
     - 484.2
   * - 24
     - 558.4
     - 597.1
     - 422.1
     - 792.6
     - 541.4
   * - 32
     - 660.1
     - 702.4
     - 500.7
     - 930.9
     - 642.8
   * - 40
     - 749.5
     - 794.6
     - 569.9
     - 1052.2
     - 732.1
   * - 48
     - 829.9
     - 877.7
     - 632.2
     - 1161.3
     - 812.6
   * - 64
     - 972.1
     - 1024.3
     - 742.2
     - 1354.0
     - 954.8
   * - 80
     - 1096.3
     - 1152.6
     - 838.4
     - 1522.6
     - 1079.4
   * - 96
     - 1208.0
     - 1267.7
     - 924.5
     - 1674.2
     - 1191.2
   * - 128
     - 1403.8
     - 1469.6
     - 1075.2
     - 1940.7
     - 1387.4
   * - 160
     - 1573.8
     - 1644.7
     - 1205.5
     - 2172.7
     - 1557.6
   * - 192
     - 1725.1
     - 1800.4
     - 1320.7
     - 2379.8
     - 1709.0
   * - 224
     - 1862.0
     - 1941.0
     - 1424.5
     - 2567.8
     - 1845.9
   * - 255
     - 1983.9
     - 2065.8
     - 1515.9
     - 2735.5
     - 1967.5

f0 at node b of the filter in kHz, refsel high (on-chip reference):

.. list-table::
   :header-rows: 1

   * - Code
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 14
     - 396.3
     - 308.9
     - 314.9
     - 528.3
     - 512.6
   * - 16
     - 430.7
     - 336.8
     - 342.6
     - 572.9
     - 555.9
   * - 20
     - 493.5
     - 387.7
     - 393.3
     - 654.2
     - 635.0
   * - 24
     - 550.2
     - 433.6
     - 439.1
     - 727.2
     - 706.5
   * - 32
     - 650.7
     - 514.6
     - 520.4
     - 856.0
     - 833.0
   * - 40
     - 739.0
     - 585.7
     - 591.8
     - 968.8
     - 944.0
   * - 48
     - 818.5
     - 649.6
     - 656.1
     - 1070.2
     - 1043.7
   * - 64
     - 958.9
     - 762.7
     - 769.6
     - 1249.6
     - 1219.4
   * - 80
     - 1081.8
     - 861.8
     - 868.7
     - 1406.6
     - 1372.4
   * - 96
     - 1192.1
     - 950.9
     - 957.3
     - 1547.7
     - 1509.0
   * - 128
     - 1385.8
     - 1108.3
     - 1112.5
     - 1796.5
     - 1747.0
   * - 160
     - 1553.9
     - 1245.7
     - 1246.2
     - 2013.3
     - 1951.1
   * - 192
     - 1703.7
     - 1368.8
     - 1364.4
     - 2207.2
     - 2130.4
   * - 224
     - 1839.3
     - 1480.9
     - 1470.4
     - 2383.6
     - 2289.8
   * - 255
     - 1960.0
     - 1581.1
     - 1563.7
     - 2541.1
     - 2428.6

.. image:: f0_codes.png


Behavioural view
----------------

A Verilog-A view of EISTA (``va/eista.va``) lets the receiver's top level be simulated without the transistors. It is continuous-time only and has exactly the ports of the top level, in the same order. ``make view`` compiles it with OpenVAF to ``build/va/eista.osdi``, which ngspice loads with ``pre_osdi`` in a ``.control`` block. The view is placed as ``neista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista_view`` with one of the model cards in ``va/corners/``, one per sign-off corner, which ``make view-params`` generates (bench view of ``signoff/eista.toml``). f0, Q, the gain, alpha, the buffer and the noise come from the model fed by the blocks alone at that corner. The DC levels, vcm's impedance, the iref pin's voltage and the supply current come from the top level's operating point at code 64 with refsel low, and the reference current from the reference's own block simulation.

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - Port
     - Behaviour in the view
   * - in
     - high impedance, filtered relative to vcm_ratio times vdd
   * - out
     - the biquad with its gain and one buffer pole, at vcm_ratio times vdd plus out_offset_v, from 10 ohm
   * - vcm
     - vcm_ratio times vdd through vcm_ohm in parallel with vcm_f, with the resistor's thermal noise
   * - iref
     - a resistive load that sinks iref_nominal_a at iref_pin_v with refsel low and pd low, open otherwise
   * - b0 to b7, refsel, pd
     - static levels, high above vdd/2
   * - vdd, vss
     - idd_a, or idd_pd_a with pd high

With refsel low f0 is f0_hz (code I_iref / (64 iref_nominal_a))^alpha, and with refsel high iref_reference_a takes the place of the pin's current. Q, the gain, the buffer's gain and pole and two noise densities (noise_in at the input, noise_out at out) are parameters, and the densities are sized so that .noise from 10 kHz to 1 MHz in the benches' fixture gives the model's total. With pd high out and vcm are held at vss through 1 kohm. The view does not model node b, offset from mismatch, distortion, slew or any other large-signal limit, supply rejection, input capacitance, the movement of the buffer's pole with the load, the change of Q with code, flicker noise, or code, mode and power transients.

The project rows ``view_f0`` and ``view_f0_reference`` hold the view's f0 within 2% of the filter's at every corner, with refsel low and high. Because the view has no node b, f0 and Q are read at out for both, as the -90 degree crossing of out against the source and the gain there over the gain at 10 kHz. The card's levels are always taken with refsel low, and the run's mode sets the view and the filter alike. The table is from ``signoff sim signoff/eista.toml view --at refsel=0,1`` at commit 2c1d198, code 64, the filter on the extracted leaves. The view's noise from 10 kHz to 1 MHz lies within 0.1 uV of the model's with refsel low.

.. list-table::
   :header-rows: 1

   * - Corner
     - refsel
     - f0 at out, view
     - f0 at out, filter
     - Error
     - Q at out, view
     - Q at out, filter
     - Error
   * - typ
     - low
     - 946.5 kHz
     - 953.1 kHz
     - 0.70%
     - 0.7236
     - 0.7219
     - 0.23%
   * - typ
     - high
     - 933.7 kHz
     - 940.2 kHz
     - 0.69%
     - 0.7235
     - 0.7220
     - 0.21%
   * - slow_cold
     - low
     - 1.0016 MHz
     - 1.0057 MHz
     - 0.41%
     - 0.7219
     - 0.7198
     - 0.30%
   * - slow_cold
     - high
     - 750.0 kHz
     - 748.0 kHz
     - 0.27%
     - 0.7188
     - 0.7210
     - 0.30%
   * - slow_hot
     - low
     - 723.2 kHz
     - 729.3 kHz
     - 0.84%
     - 0.7209
     - 0.7189
     - 0.27%
   * - slow_hot
     - high
     - 749.7 kHz
     - 756.3 kHz
     - 0.87%
     - 0.7212
     - 0.7187
     - 0.35%
   * - fast_cold
     - low
     - 1.3176 MHz
     - 1.3235 MHz
     - 0.44%
     - 0.7274
     - 0.7260
     - 0.20%
   * - fast_cold
     - high
     - 1.2169 MHz
     - 1.2210 MHz
     - 0.33%
     - 0.7262
     - 0.7263
     - 0.01%
   * - fast_hot
     - low
     - 926.9 kHz
     - 934.5 kHz
     - 0.82%
     - 0.7253
     - 0.7239
     - 0.19%
   * - fast_hot
     - high
     - 1.1849 MHz
     - 1.1949 MHz
     - 0.83%
     - 0.7291
     - 0.7225
     - 0.92%

Area
----

Every block is drawn, and every area is the bounding box of the cell in its GDS, measured by signoff (``CELL.area_um2``) in ``signoff run`` of the cell's own configuration on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - Core (two conveyors, bias mirrors, MIM array, hold on node a), ``eista_core``
     - 134.0 x 260.5
     - 34,902
   * - DAC, ``eista_dac``
     - 193.1 x 124.2
     - 23,984
   * - Reference with its mode gates and switches, ``eista_ref``
     - 69.8 x 82.0
     - 5,723
   * - Divider, its decoupling and power-down switches, ``eista_vcm``
     - 112.0 x 116.1
     - 13,001
   * - Buffer, ``eista_buffer``
     - 37.9 x 26.6
     - 1,008
   * - Leaves together
     -
     - 78,618
   * - Macro with its wiring, ``eista``
     - 364.1 x 278.2
     - 101,304

The macro exceeds the budget of 90,000 um2 for the whole IP by 13%. The leaves alone take 87% of the budget, and the rest of the macro is its two wiring channels beside the core, the channels above the DAC and above the reference, and the space that the leaves' heights leave over the core and beside the divider. The two places named for savings were tried. A DAC unit of 12 um missed row ``dac_dnl`` on the schematic (0.574 LSB), and units of 1u/24u for two LSBs took the DAC from 34,573 to 23,984 um2 while its worst step fell from 0.461 to 0.303 LSB. Halving the divider's decoupling would save about 3,300 um2 of MIM and let the buffer sit beside the reference, but it would also double the divider's pole and lose about 5 dB of supply rejection at 1 MHz (a calculation, not a run), so the four units are kept. The overrun stands in ``signoff/pending``.

Verification
------------

CI runs ``.ci/run``, which installs its packages, compiles the behavioural view with OpenVAF, runs pytest (855 cases), the project's rule script for LU.b and wide-line spacing on every drawn leaf and on the macro, and ``signoff run`` on every configuration in ``signoff/``. The run on a clean clone of commit e2a8ac7 with an empty HOME took 17 minutes 16 seconds on 8 cores. ``signoff/eista.toml`` ended SIGNOFF OPEN with row ``f0_supply`` missed and listed in ``signoff/pending``, and the configurations of the core, the DAC, the reference, the divider, the buffer and the macro ended SIGNOFF PASS, so ``.ci/run`` exited 0. Each drawn leaf and the macro had no DRC violation in the kit's deck and matched LVS (core 65 devices, DAC 295, reference 50, divider 17, buffer 5, macro 432 with 16 ports), and the macro's LEF matched a freshly written one. Their rows on the extraction were ``core_q`` 0.708 to 0.712, ``dac_dnl`` 0.085 to 0.303 LSB over 10 mismatch samples at typ, ``ref_supply`` 0.142 to 0.452%, ``vcm_ratio`` 0.49975 to 0.50005, ``buffer_bandwidth`` 27.0 to 36.2 MHz and ``macro_q`` 0.708 to 0.712. The model met ``model_f0`` (0.43 to 0.88%) and ``model_q`` (0.18 to 0.30%), and the behavioural view ``view_f0`` (0.41 to 0.84%) and ``view_f0_reference`` (0.27 to 0.87%). In power-down the pd bench found every operating point without ngspice's transient fallback, at the five corners and both levels of refsel, on the extracted leaves. Four faults are planted by signoff in copies of the project and each was caught: conveyor 1's zp returned to vdd (row f0_untrimmed_typ, 1.370 MHz at typ), the drains of the conveyor's Y-side copy legs tied to the rails in the schematic and in the layout script (row q, 0.528 to 0.529), the gate of the reference's start-up injector tied to vss in its schematic and in its layout script (row startup, 45 us for the wake-up at every corner) and one C2 unit wired to node a in the layout script (LVS of the core). The eleven deliberate slips of ``tests/mutations.py`` in the model, trim and bench code are each caught by pytest (``make mutations``, ``doc/mutations.txt``). What is not built yet, and every case that stays open, stands in ``signoff/pending``, which CI prints. The longer records named above are make targets outside CI, and each writes its record in ``doc/``.
