EISTA datasheet
===============

EISTA is a second-order low-pass filter for the low-IF receiver of a sub-GHz radio on IHP SG13G2. It sits between the mixer and a sampling ADC, and its corner frequency f0 is trimmed to 1 MHz within 3% by an 8-bit code. The biquad is built from two second-generation current-controlled conveyors (CCCII) and two grounded MIM capacitors, C1 = 10 pF on node a and C2 = 5 pF on node b. Each conveyor's X-port resistance falls as the inverse square root of its bias current, and one binary-weighted current DAC biases both conveyors, so f0 follows the code while Q stays at 0.707. An rppd divider provides the mid-supply signal ground vcm, and a PMOS source follower drives the 2 pF ADC load. The DAC's reference current comes either from the iref pin or from an on-chip constant-gm reference, which holds f0 at a fixed code over temperature, so that one trim serves the whole temperature range. A power-down input turns every block off. Every device is sg13_hv.

.. image:: eista_core.png
   :width: 260

The drawn core (the two conveyors, their bias mirrors and the MIM array) is drawn by one Magic script. The reference, the DAC, the divider and the buffer are schematics. The few gates that decode refsel and pd act on static levels only, so EISTA has no logic bench, logic model or digital flow.

Every figure below names its netlist and the run that made it. Every run of the whole filter simulates the extraction of the drawn core inside the schematic reference, DAC, divider and buffer, and its netlist is given as *extracted core, schematic reference, DAC, divider and buffer*. *Extracted core, schematic buffer on node b* is the core bench, which drives the core without the DAC and divider, *schematic* means schematics alone, and *model* means the Python model of ``eista/model.py`` fed by block simulations at the same corner. signoff's own tables call the runs of the whole filter schematic, because the reference, DAC, divider and buffer in them are schematics. The CI run is one ``.ci/run`` on a clean clone of commit 8a76cc1 with an empty HOME (``make check``, which ends in ``signoff run`` on ``signoff/eista.toml`` and ``signoff/eista_core.toml``).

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
     - buffered output into a 2 pF ADC sampling load. Its DC level lies 560 to 808 mV above vcm over the corners, with a sigma of 8 mV over 30 mismatch samples at typ (``make offset``, recorded in ``doc/offset.txt``)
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

Characteristics
---------------

Each row of the specification, from the CI run. The margin is the distance from the worst figure to its limit. f0 and Q are taken at node b, ahead of the buffer. f0 is the frequency at which the phase of v(b) against the source is -90 degrees, and Q is the gain from the source to node b at f0 over the gain at 10 kHz. The passband gain and the stopband attenuation are taken at out. The -3 dB frequency of out itself, which includes the buffer's pole, is 972.0 kHz at typ, 1.0113 MHz at slow_cold, 737.2 kHz at slow_hot, 1.3675 MHz at fast_cold and 956.4 kHz at fast_hot at code 64 (f3db_hz of bench ac in the CI run), within 0.3% of f0 at node b. The nearest code by search is the used code whose f0 lies nearest 1 MHz, found by bisection over ac runs (``benches/lib/search.inc``). It is not the trimmed code, which only the trim bench gives.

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
     - 973.0 kHz
     - 123.0 kHz
     - typ
     - typ only
     - extracted core, schematic reference, DAC, divider and buffer
     - ac
   * - Passband gain
     - 10 kHz, source to out, code 64
     - -2 to 0.5 dB
     - -0.20 dB
     - 0.70 dB
     - fast_cold
     - -0.23 to -0.20 dB
     - extracted core, schematic reference, DAC, divider and buffer
     - ac
   * - Stopband attenuation
     - 10 MHz against 10 kHz, code 64
     - at least 30 dB
     - 34.9 dB
     - 4.9 dB
     - fast_cold
     - 34.9 to 45.9 dB
     - extracted core, schematic reference, DAC, divider and buffer
     - ac
   * - f0, trimmed
     - one step at code 64, then the trim
     - 0.97 to 1.03 MHz
     - 1.0058 MHz
     - 24.2 kHz
     - fast_cold
     - 996.7 kHz to 1.0058 MHz
     - extracted core, schematic reference, DAC, divider and buffer
     - trim
   * - f0, trimmed, mismatch
     - 10 samples at typ
     - 0.97 to 1.03 MHz
     - 1.0031 MHz
     - 26.9 kHz
     - sample 2
     - 997.2 kHz to 1.0031 MHz
     - extracted core, schematic reference, DAC, divider and buffer
     - trim
   * - f0 at the lowest used code
     - code 14
     - at most 700 kHz
     - 590.3 kHz
     - 109.7 kHz
     - fast_cold
     - 302.7 to 590.3 kHz
     - extracted core, schematic reference, DAC, divider and buffer
     - range
   * - f0 at full scale
     - code 255
     - at least 1.4 MHz
     - 1.5009 MHz
     - 100.9 kHz
     - slow_hot
     - 1.501 to 2.735 MHz
     - extracted core, schematic reference, DAC, divider and buffer
     - range
   * - R_x law
     - slope of log R_x against log bias, codes 14 to 255
     - -0.6 to -0.4
     - -0.563
     - 0.037
     - fast_hot
     - -0.563 to -0.531
     - schematic
     - rx
   * - Q
     - trimmed code
     - 0.6363 to 0.7777
     - 0.7096
     - 0.068
     - fast_cold
     - 0.7055 to 0.7096
     - extracted core, schematic reference, DAC, divider and buffer
     - trim
   * - Q, mismatch
     - trimmed code, 10 samples at typ
     - 0.6363 to 0.7777
     - 0.6974
     - 0.061
     - sample 10
     - 0.6974 to 0.7119
     - extracted core, schematic reference, DAC, divider and buffer
     - trim
   * - Q of the core alone
     - 10 uA per bias pin, buffer on node b
     - 0.6363 to 0.7777
     - 0.7099
     - 0.068
     - fast_cold
     - 0.7065 to 0.7099
     - extracted core, schematic buffer on node b
     - core
   * - Step overshoot
     - codes 14 and 255
     - at most 10%
     - 4.32%
     - 5.68%
     - fast_cold
     - 4.00 to 4.32%
     - extracted core, schematic reference, DAC, divider and buffer
     - step
   * - THD
     - 100 mV peak at 100 kHz, f0 at 1 MHz, nearest code by search
     - at most -40 dBc
     - -66.7 dBc
     - 26.7 dB
     - fast_cold
     - -70.5 to -66.7 dBc
     - extracted core, schematic reference, DAC, divider and buffer
     - thd
   * - THD, stretch
     - same
     - at most -50 dBc
     - -66.7 dBc
     - 16.7 dB
     - fast_cold
     - -70.5 to -66.7 dBc
     - extracted core, schematic reference, DAC, divider and buffer
     - thd
   * - Output noise
     - 10 kHz to 1 MHz, f0 at 1 MHz, nearest code by search, from .noise
     - at most 200 uV rms
     - 96.8 uV
     - 103.2 uV
     - slow_hot
     - 74.0 to 96.8 uV
     - extracted core, schematic reference, DAC, divider and buffer
     - noise
   * - Supply current
     - f0 at 1 MHz, nearest code by search, typ
     - at most 300 uA
     - 134.7 uA
     - 165.3 uA
     - typ
     - typ only
     - extracted core, schematic reference, DAC, divider and buffer
     - idd
   * - Model f0 against the filter
     - code 64
     - within 2%
     - 0.39%
     - 1.61%
     - fast_hot
     - 0.02 to 0.39%
     - model against extracted core, schematic reference, DAC, divider and buffer
     - model

Every row is from ``signoff/eista.toml`` except Q of the core alone, which is the row ``core_q`` of ``signoff/eista_core.toml``. Both configurations ended SIGNOFF PASS in the CI run. The R_x law is measured on the schematic conveyors as they are terminated in the core, fed by the DAC, because the extracted core is flat and its conveyors can't be driven alone.

Trim
----

The trim procedure (``eista/trim.py``) fits a second-order step response to one step at out taken at code 64, divides the fitted f0 by FIT_TO_PHASE = 1.0065 and picks the used code nearest 1 MHz by f0 proportional to code^ALPHA, with ALPHA = 0.5436. ALPHA comes from the model at typ over codes 32 to 128, and FIT_TO_PHASE from the filter with the extracted core at typ, both written into ``eista/constants.py`` by ``make calibrate``. The filter itself gave ALPHA = 0.5392 over the same codes in the earlier ``make calibrate`` run that fitted the filter rather than the model (Design notes, section Trim constants on the extracted core). The same fit to the filter's f0 at codes 32, 45, 64, 90 and 128 at typ in ``doc/model_codes.txt`` (``make model-codes``) gives 0.5392 as well, and 0.5436 for the model. The two values pick the same code at typ.

f0 error before and after trim at each corner, from the trim bench of the CI run (extracted core, schematic reference, DAC, divider and buffer):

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
     - 973.0 kHz
     - -2.70%
     - 67
     - 997.3 kHz
     - -0.27%
     - 0.7076
   * - slow_cold
     - 1.0139 MHz
     - +1.39%
     - 62
     - 996.9 kHz
     - -0.31%
     - 0.7065
   * - slow_hot
     - 739.4 kHz
     - -26.06%
     - 112
     - 996.7 kHz
     - -0.33%
     - 0.7055
   * - fast_cold
     - 1.3658 MHz
     - +36.58%
     - 36
     - 1.0058 MHz
     - +0.58%
     - 0.7096
   * - fast_hot
     - 956.6 kHz
     - -4.34%
     - 69
     - 996.8 kHz
     - -0.32%
     - 0.7082

The trim bench also searches, at the same corner, for the used code whose f0 lies nearest 1 MHz, and the trimmed code lies within one code of it at every corner (row ``trim_code_error``): the two agree at four corners, and at slow_hot the trim picks 112 where the search finds 113. The procedure refuses a fit whose f0 no used code brings within 3% of 1 MHz by its law (from code 64, outside 457.5 kHz to 2.353 MHz) rather than clamping the code.

The untrimmed f0 at code 64 thus spreads from 739.4 kHz to 1.3658 MHz over the corners, a ratio of 1.85, from process and temperature in about equal parts (1.35 from slow to fast at -40 C, 1.37 from -40 to 85 C at slow). The ten mismatch samples of the CI run at typ spread it from 967.1 to 978.4 kHz.

Over 100 fixed-seed mismatch samples at typ (``make trim-mismatch`` at commit 8d4928a, before the reference and power-down were added, extracted core, schematic DAC, divider and buffer, recorded in ``doc/trim_mismatch.txt``), the untrimmed f0 at code 64 is 973.1 kHz on average with a sigma of 12.3 kHz (943.9 kHz to 1.0046 MHz). The trim picks codes 64 to 71, and the trimmed f0 is 999.7 kHz on average with a sigma of 2.4 kHz (995.8 kHz to 1.0046 MHz). Q at the trimmed code is 0.7075 on average with a sigma of 0.0043 (0.6929 to 0.7178).

The trim does not touch the output offset. With in held at vcm through 1 kohm and code 64, 30 fixed-seed mismatch samples at typ give the offsets below (``make offset``, extracted core, schematic reference, DAC, divider and buffer, recorded in ``doc/offset.txt``). out sits one source-follower Vsg above node b, so its offset from vcm is mostly that level shift.

.. list-table::
   :header-rows: 1

   * - Offset from vcm (mV)
     - Mean, 30 samples
     - Sigma
     - Range of the samples
     - Over the five corners, no mismatch
   * - Node b (core)
     - 4.62
     - 7.76
     - -14.11 to 15.29
     - 0.39 to 3.33
   * - out
     - 688.30
     - 7.67
     - 670.89 to 700.07
     - 560.49 (fast_hot) to 808.40 (slow_cold)

Drift and trimming again
------------------------

With refsel low the DAC copies the constant current of the iref pin, so f0 at a fixed code follows the mobility of the pair devices. With refsel high the reference's current goes as 1 / (mu Cox R^2), which holds the gm of the pair devices to its resistor, and f0 at a fixed code hardly moves with temperature. In both modes f0 rises with the supply, because the conveyors' pair devices and bias mirrors see a drain voltage that follows vdd/2 (design notes, section f0 against supply after one trim at 3.3 V). The table gives f0 at code 64, typical process, against temperature at 3.3 V and against supply at 27 C (``make drift``, bench ac of ``signoff/eista.toml``, extracted core with the schematic reference, DAC, divider and buffer, recorded in ``doc/drift.txt``). The model's f0 with refsel low lies within 0.23% of the filter's at every point of the same record. The model does not carry the reference yet.

.. list-table::
   :header-rows: 1

   * - Condition
     - f0, refsel low (kHz)
     - Change
     - f0, refsel high (kHz)
     - Change
   * - -40 C
     - 1171.5
     - +20.59%
     - 964.6
     - +0.63%
   * - 0 C
     - 1043.3
     - +7.39%
     - 958.1
     - -0.05%
   * - 20 C
     - 989.2
     - +1.82%
     - 958.2
     - -0.04%
   * - 27 C, 3.3 V
     - 971.5
     - -
     - 958.6
     - -
   * - 35 C
     - 952.0
     - -2.01%
     - 959.1
     - +0.06%
   * - 55 C
     - 906.5
     - -6.69%
     - 961.0
     - +0.26%
   * - 85 C
     - 845.6
     - -12.96%
     - 964.7
     - +0.64%
   * - 3.0 V
     - 961.0
     - -1.08%
     - 949.1
     - -0.98%
   * - 3.6 V
     - 981.4
     - +1.02%
     - 967.5
     - +0.93%

With refsel high one trim at 27 C and 3.3 V serves the whole range of the specification. The table gives the error of f0 from 1 MHz when the trim procedure is run once at 27 C and 3.3 V at the process and passive corner of the row, and the filter is then used at the temperature and supply of the column (``make one-trim``, bench supply of ``signoff/eista.toml``, extracted core with the schematic reference, DAC, divider and buffer, recorded in ``doc/one_trim.txt``). The slow and fast rows cover the four sign-off corners outside typ. Every entry lies within -1.41% and +2.06%.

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
     - -0.78%
     - +1.67%
     - -1.11%
     - +0.77%
     - -0.40%
     - +1.25%
   * - ss, wcs passives (slow corners)
     - -1.29%
     - +1.04%
     - -1.41%
     - +0.40%
     - -0.71%
     - +0.90%
   * - ff, bcs passives (fast corners)
     - -0.51%
     - +2.06%
     - -1.19%
     - +0.79%
     - -0.56%
     - +1.15%

The rule for trimming again is given below for each mode. A trimmed code leaves f0 within TRIM_RESIDUAL of 1 MHz at every corner (trim bench of the CI run), and the rest of the 3% window is left for later changes.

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
     - never within -40 to 85 C and 3.0 to 3.6 V (table above, row ``f0_one_trim_supply``)

With refsel low both conditions add up, and the code must be trimmed again once 0.33% per degree of temperature change plus 3.6% per volt of supply change since the trim exceeds what the trim left of the window. The supply coefficient with refsel high misses the project's 1 %/V row ``f0_supply`` (``signoff/pending``), but what a receiver sees after one trim stays inside the window.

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
     - held at vss, so every DAC output, both conveyors and the buffer are off
     - off, its loop open
     - open

A driven iref pin whose path is open rises until a PMOS clamp returns its current to vdd, 0.50 to 0.64 V above vdd (bench pd). The clamp's drain is a p+ diffusion in the n-well, so part of that current can reach the substrate through the parasitic vertical PNP, which the kit's models do not hold. The system should therefore turn the iref source off while refsel or pd is high.

The reference alone into the DAC's reference diode gives the figures below (``make reference``, schematic, recorded in ``doc/reference.txt``). Its current goes as 1 / (mu Cox R_s^2) and spans 5.9 to 16.0 uA over the corners, and f0 at code 64 spans 756 kHz to 1.262 MHz, so the trimmed codes lie between 42 and 107 (trim bench with refsel high). The start-up circuit injects into the loop only while the loop is off and the block is on, and in steady state its injector leaks at most 1.5 pA into the loop.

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

With pd high, out is held at vss by an NMOS in the buffer and vcm by an NMOS in the divider, whose string is opened at both ends, and the DAC's reference input is held at vss. The buffer also holds its input, node b, at vss. The DAC holds its outputs and the drain of each unit at vdd, so every tail and mirror of the conveyors and the buffer is off, and the reference holds each node of its loop at a rail whenever it is off. The supply current with iref still driven is given below for both levels of refsel (bench pd of the CI run, extracted core, schematic reference, DAC, divider and buffer, averaged over the last 20 us of a 200 us transient that starts from the operating point with pd high). At the cold corners the slowest nodes still discharge at the end of the run, so those figures read slightly high.

.. list-table::
   :header-rows: 1

   * - Corner
     - refsel low (nA)
     - refsel high (nA)
   * - typ
     - 0.032
     - 0.032
   * - slow_cold
     - 1.39
     - 1.38
   * - slow_hot
     - 0.34
     - 0.35
   * - fast_cold
     - 0.20
     - 0.20
   * - fast_hot
     - 2.20
     - 2.22

Start-up and wake-up are given with refsel high, where the reference must start on its own (bench startup of the CI run, row ``startup``). vdd rises from zero to its corner value in 10 us with every node at zero volts, and pd is raised at 55 us and lowered at 65 us. The settling time runs from the end of the ramp, or from pd falling, until out is last outside 5 mV of the running operating point, which the same deck finds with a .nodeset on the reference's gates.

.. list-table::
   :header-rows: 1

   * - Corner
     - out, running (V)
     - Start-up (us)
     - Wake-up from pd (us)
   * - typ
     - 2.334
     - 1.81
     - 3.69
   * - slow_cold
     - 2.276
     - 2.24
     - 4.52
   * - slow_hot
     - 2.186
     - 2.29
     - 4.28
   * - fast_cold
     - 2.477
     - 1.38
     - 3.28
   * - fast_hot
     - 2.098
     - 1.34
     - 3.02

One trim with refsel high is given below (bench one_trim of the CI run, row ``f0_one_trim``). The trim procedure runs once at 27 C at the corner's own process and supply, and f0 is then taken with that code at the corner's own temperature.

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
     - 999.8 kHz
     - 999.8 kHz
     - -0.02%
     - 0.7076
   * - slow_cold
     - 107
     - 999.0 kHz
     - 997.9 kHz
     - -0.21%
     - 0.7066
   * - slow_hot
     - 107
     - 999.0 kHz
     - 1.0073 MHz
     - +0.73%
     - 0.7055
   * - fast_cold
     - 43
     - 1.0058 MHz
     - 1.0209 MHz
     - +2.09%
     - 0.7097
   * - fast_hot
     - 45
     - 1.0019 MHz
     - 1.0088 MHz
     - +0.88%
     - 0.7080

With refsel high the rows of the specification that the reference could move are judged once more at the corner's own temperature (rows ``q_reference``, ``f0_low_reach_reference``, ``f0_high_reach_reference`` and ``supply_current_reference``): Q at the trimmed code is 0.7055 to 0.7097, f0 at code 14 is 307.7 to 539.4 kHz, f0 at full scale 1.548 to 2.544 MHz, and the supply current at typ with f0 set to 1 MHz is 154.9 uA.

Power and supply rejection
--------------------------

The supply current is 134.7 uA at typ, 3.3 V and 27 C with f0 set to 1 MHz at the nearest code by search (code 67, bench idd of the CI run, extracted core, schematic reference, DAC, divider and buffer), against the specification's 300 uA. The testbench draws iref (10 uA) from vdd as well, so it is included. With refsel high the reference's own branches add about 21 uA, and the supply current is 154.9 uA (code 69, bench idd of the CI run with refsel high). With pd high it is at most 2.2 nA (section Reference and power-down).

Supply rejection is given at out relative to vcm, with 1 V of ripple on vdd, in held at vcm through 1 kohm and f0 set to 1 MHz at the nearest code by search (``make psrr``, extracted core, schematic reference, DAC, divider and buffer, recorded in ``doc/psrr.txt``). The code pins that are high follow vdd, as logic on the same supply would.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nearest code by search
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
   * - typ
     - 67
     - -43.01
     - -24.06
     - -15.91
   * - slow_cold
     - 62
     - -43.14
     - -24.46
     - -17.55
   * - slow_hot
     - 113
     - -43.16
     - -24.60
     - -17.78
   * - fast_cold
     - 36
     - -42.79
     - -23.84
     - -14.10
   * - fast_hot
     - 69
     - -42.90
     - -23.81
     - -14.27

A ripple of 10 mV on vdd at 100 kHz therefore appears as about 0.6 mV at out relative to vcm, and one at 1 MHz as 1.3 to 2.0 mV.

Linearity
---------

THD of out for a 100 kHz sine from the source, fed to in through 1 kohm, f0 set to 1 MHz at the nearest code by search, harmonics 2 to 10 over five whole periods (``make thd-amplitude``, extracted core, schematic reference, DAC, divider and buffer, recorded in ``doc/thd_amplitude.txt``). The input is rated at 0.4 V peak, where the worst THD is -49.40 dBc (slow_cold), 9.4 dB inside the -40 dBc limit. The largest level tested that holds -40 dBc at every corner is 0.5 V peak, with a margin of only 1.2 dB at slow_cold (-41.19 dBc). At slow_cold out sits highest, 808 mV above vcm on a 3.0 V supply (see the offset table), so the signal peaks take the buffer's current source out of saturation. THD there falls from -49.40 dBc at 0.4 V to -35.40 dBc at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Amplitude (V peak)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 0.1
     - -69.62
     - -66.79
     - -70.51
     - -66.67
     - -70.20
   * - 0.2
     - -63.57
     - -60.53
     - -64.07
     - -60.62
     - -64.11
   * - 0.3
     - -59.97
     - -56.05
     - -59.36
     - -57.05
     - -60.44
   * - 0.4
     - -57.34
     - -49.40
     - -53.51
     - -54.49
     - -57.59
   * - 0.5
     - -55.07
     - -41.19
     - -45.67
     - -52.47
     - -54.52
   * - 0.6
     - -52.19
     - -35.40
     - -38.85
     - -50.77
     - -49.25

THD is given in dBc. The code at each corner is the nearest code by search (67, 62, 113, 36 and 69). At slow_hot it is one above the trimmed code (112).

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

The plots are made by ``make plots`` (``benches/datasheet/plot.py``) from the benches response, step, thd and noise_density of ``benches/datasheet/eista_datasheet.toml`` at typ (and slow_hot for the noise density), all with the extracted core and the schematic DAC, divider and buffer. Each plot names its run below its axes. The output noise density is estimated from .noise. It rises toward low frequencies, where flicker noise adds to the thermal floor.

Recovery
--------

A transient ramps vdd and iref from zero over 10 us with code 64 applied and in held at vcm, each through 1 kohm. The code pins are then switched through 1 kohm with 10 ns edges, from 64 to 255 at 30 us, to 14 at 45 us and back to 64 at 60 us (``make recovery``, extracted core, schematic reference, DAC, divider and buffer, recorded in ``doc/recovery.txt``). Settling is counted from the end of the ramp, or from the code edge, until out stays within 1 mV of its final level. The excursion is the largest distance of out from that level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (us, mV)
     - 64 to 255 (us, mV)
     - 255 to 14 (us, mV)
     - 14 to 64 (us, mV)
   * - typ
     - 2.72, 133.4
     - 1.64, 30.5
     - 2.28, 31.8
     - 1.13, 8.6
   * - slow_cold
     - 3.23, 134.8
     - 1.45, 29.0
     - 2.01, 29.6
     - 0.99, 8.3
   * - slow_hot
     - 3.40, 153.4
     - 1.85, 33.1
     - 2.43, 35.0
     - 1.30, 9.3
   * - fast_cold
     - 2.12, 112.2
     - 1.44, 28.6
     - 2.05, 28.5
     - 0.98, 8.0
   * - fast_hot
     - 2.22, 109.2
     - 1.84, 31.9
     - 2.57, 34.2
     - 1.29, 9.1

A code step moves out by up to 35 mV, and a code change during reception costs up to 2.6 us of settling.

Model
-----

The model (``eista/model.py``) writes the node equations of the biquad with each X port as Z_x = R_x + s L_x, conveyor 2's follower gain g2 and copy gain k, and the delay tau of the copied current through conveyor 2's follower and Z mirror::

   D(s) = (1 + s C1 Z1) (1 + s C2 Z2) - g2 k (1 - s tau) s C2 Z1
   f0   = 1 / (2 pi sqrt(C1 C2 R1 R2 + (C1 - g2 k C2) L1 + C2 L2 + g2 k tau C2 R1))
   Q    = sqrt(C1 C2 R1 R2 + ...) / (C1 R1 + C2 R2 - g2 k C2 R1)

The buffer adds its gain and one pole between node b and out. The model bench (``eista/model_bench.py``, bench ``model`` of ``signoff/eista.toml``) simulates the blocks alone at the corner: each conveyor as it is terminated in the core and fed by the DAC (X-port impedance fitted from 100 kHz to 2 MHz, follower gain and copy gain with their phase), the buffer (gain, pole and input capacitance) and one MIM unit. It reads the MIM units and the extracted wiring on nodes a and b from the netlist that signoff hands it. The output noise sums the densities of both X ports, conveyor 2's Z current (with its part that follows the X2 noise voltage), the buffer, the divider and the source resistor, each shaped by its own transfer to out and integrated from 10 kHz to 1 MHz. The same bench then runs the whole filter with the extracted core at the same code.

The model bench of the CI run at code 64 gives the figures below. The filter columns are the whole filter with the extracted core and the schematic DAC, divider and buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, model
     - f0, filter
     - Error
     - Q, model
     - Q, filter
     - Gain at 10 kHz, model
     - Gain at 10 kHz, filter
     - Noise, model
     - Noise, filter
   * - typ
     - 970.7 kHz
     - 973.0 kHz
     - 0.24%
     - 0.7050
     - 0.7076
     - -0.186 dB
     - -0.211 dB
     - 85.6 uV
     - 86.1 uV
   * - slow_cold
     - 1.0145 MHz
     - 1.0139 MHz
     - 0.06%
     - 0.7044
     - 0.7065
     - -0.201 dB
     - -0.228 dB
     - 76.0 uV
     - 76.4 uV
   * - slow_hot
     - 736.7 kHz
     - 739.4 kHz
     - 0.37%
     - 0.7042
     - 0.7062
     - -0.200 dB
     - -0.228 dB
     - 97.3 uV
     - 97.9 uV
   * - fast_cold
     - 1.3662 MHz
     - 1.3658 MHz
     - 0.02%
     - 0.7057
     - 0.7093
     - -0.178 dB
     - -0.202 dB
     - 71.4 uV
     - 71.7 uV
   * - fast_hot
     - 952.9 kHz
     - 956.6 kHz
     - 0.39%
     - 0.7050
     - 0.7082
     - -0.195 dB
     - -0.223 dB
     - 93.4 uV
     - 94.0 uV

The noise here is at code 64 over 10 kHz to 1 MHz, so it differs a little from the noise row, which first sets f0 to 1 MHz at the nearest code by search. With the MIM units alone, C1 and C2 would be 2.2% and 2.5% lower at typ and the model would read 2.1% high. The capacitances it counts at typ are 10.261 pF on node a (eight MIM units and 222.3 fF of extracted wiring) and 5.148 pF on node b (four units, 104.7 fF of wiring and 23.8 fF of buffer input).

The planted model fault (the copy legs' drains tied to the rails, k = 0.332) moves q_model to 0.529 and q_sim to 0.533 at typ, and f0 by about 0.5%, from 970.7 to 975.2 kHz in the model and from 973.1 to 978.0 kHz on the filter (``signoff sim signoff/eista.toml model --corner typ`` on a patched copy, tabled in the Design review, section Model fault). In the CI run it fails row q at every corner (0.532 to 0.534).

Over every used code at every corner the model's f0 stays within 1.43% of the filter's, and its Q within 0.0043 (``make model-codes`` at commit 8d4928a, before the reference and power-down were added, recorded in ``doc/model_codes.txt``). Its error grows at the lowest codes, where the model reads low.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - Core (two conveyors, bias mirrors, MIM array)
     - 25,406 (110.0 x 231.0 um)
     - measured on the drawn layout by signoff (``eista_core.area_um2``)
   * - DAC
     - about 32,000
     - estimate, 7,103 um2 of gate area times 4.5
   * - Divider, its decoupling and power-down switches
     - about 16,500
     - estimate, 6,659 um2 of MIM times 1.90 and 855 um2 of rppd and gate times 4.5
   * - Buffer
     - about 500
     - estimate, 114 um2 of gate area times 4.5
   * - Reference with its mode gates and switches
     - about 2,900
     - estimate, 384 um2 of gate and 262 um2 of rppd and rhigh times 4.5
   * - Total
     - about 77,300
     - drawn core and estimates, against the 0.09 mm2 budget of the whole IP

The factors are estimates taken from the drawn core. Each conveyor cell covers 4.5 times its own gate area. Its 2,272 um2 is the bounding box of the cell eista_cccii in the GDS that ``make layout`` writes, and its 503 um2 of gate is the sum of W x L over the devices of its schematic. The rest of the core covers 1.90 times its MIM area (the live units and the dummy strips), trunks included. The reference, DAC, divider and buffer are not drawn.

Verification
------------

CI runs ``.ci/run``, which installs its packages, runs pytest, the project's rule script for LU.b and wide-line spacing on the core, and ``signoff run`` on both configurations. The run on commit 8a76cc1 took 3 minutes 48 seconds on 8 cores, and both configurations ended SIGNOFF PASS. Four faults are planted by signoff in copies of the project and each must be caught: conveyor 1's zp returned to vdd (row f0_untrimmed_typ), the drains of the conveyor's Y-side copy legs tied to the rails in the schematic and in the layout script (row q), the gate of the reference's start-up injector tied to vss in its schematic (row startup, 30 us at every corner) and one C2 unit wired to node a in the layout script (LVS). What is not built yet, and every case that stays open, stands in ``signoff/pending``, which CI prints. The longer records named above are make targets outside CI, and each writes its record in ``doc/``.
