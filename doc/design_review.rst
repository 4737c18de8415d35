Design review
=============

Before design work, concrete cases were worked through the plan by reading it and by arithmetic from the reference circuit and the kit's device data. No simulation was run. The plan was then fixed as below. A second reading of the plan and the specification added cases R8 to R10. No limit was eased for any of them. A case is marked open where the test or run that covers it is not built yet, and each open case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The Z device of the reference conveyor shares the pair tail and has its gate at X, so it carries a third of the X-port signal current. With k = 1/3, Q = sqrt(2)/(3 - k) = 0.53 at every corner, below the 0.636 limit.
     - high
     - Z is formed as the Z device current less a copy of the Y-side current from an extra load-mirror leg, so I_z = I_x and the DC cancels.
     - ``rx`` bench (k of both conveyors), rows ``q`` and ``q_mismatch``
   * - R2
     - With Z1 tied to vdd, the PMOS Z device of conveyor 1 conducts backwards into its tail (Vsg about 1.65 V). R1 falls to about 0.57 of R2 and follows the supply, so f0 at the nominal code rises to about 1.3 MHz.
     - high
     - Z is split into zn (NMOS drains) and zp (PMOS drains). Conveyor 1 returns zn to vdd and zp to vss, conveyor 2 joins both at node a, and Z1 never reaches vcm.
     - ``rx`` bench (both conveyors as terminated in the core), row ``f0_untrimmed_typ``, planted fault ``tests/faults/zp1_to_vdd.patch``
   * - R3
     - With 1 MHz at code 80, full scale gives 1.34 MHz at slow_hot, below 1.4 MHz. Codes 20 to 255 span 12.75:1 where 14.1:1 is needed.
     - high
     - 1 MHz is placed at code 64 (LSB iref/64) and the lowest used code is about 14, fixed by the ``range`` bench.
     - rows ``f0_low_reach`` and ``f0_high_reach``
   * - R4
     - 40 uA tails at 0.24 V overdrive give R_x = 9 kohm and f0 = 2.5 MHz at the nominal code, and holding 22.5 kohm at that current needs 0.6 V of overdrive, which collapses the tail at 3.0 V.
     - medium
     - Each X-side device carries about 3 uA, so each tail carries about 8 to 10 uA and a conveyor about 40 uA.
     - rows ``f0_untrimmed_typ`` and ``supply_current``
   * - R5
     - At 3.0 V, full scale and the input 0.1 V below vcm, the NMOS pair at its 1.2 V Vgs leaves 0.2 V for a tail that needs about 0.23 V at 85 C. No CI bench runs full scale with the input off vcm.
     - medium
     - Tails are sized near weak inversion with Vds of at least 4 UT + 50 mV, counting body effect.
     - ``make headroom`` at slow_cold and slow_hot, recorded in ``doc/headroom.txt``
   * - R6
     - The input step handed to the trim in place of out passes every record check. A fit to a 10 ns edge gives f0 of tens of MHz and a code that rounds to 0, which turns both conveyors off.
     - medium
     - The trim refuses a fit whose f0 no used code brings within 3% of 1 MHz by its own law (from code 64, outside 453.9 kHz to 2.374 MHz with ALPHA 0.5493 and 454.2 kHz to 2.372 MHz with 0.5488), Q outside 0.4 to 1.2 or a residual over 0.25% of the step, and never returns a code outside 14 to 255.
     - ``tests/test_trim.py`` (swapped, clipped, noisy, flat, inverted, non-finite, unsorted, short and input-step records)
   * - R7
     - Doubling the Z2 copy moves Q but not f0, and a model bench that prints only f0 would let the planned model fault move no printed figure.
     - medium
     - The model bench also prints q_model and q_sim, and the model fault is aimed at them.
     - ``model`` bench of ``signoff/eista.toml``; ``[[fault]]`` copy_legs_to_rails (row ``q``), see the model fault below
   * - R8
     - The trimmed f0 and Q rows are judged in a configuration of kind models, which simulates schematics and runs no DRC, LVS or extraction. With k = 1.1, Q is 0.744 on the schematic, and 0.5 pF of layout wiring at node b raises it to 0.785, above the 0.7777 limit, while every row still passes.
     - high
     - The drawn core has its layout key in ``signoff/eista.toml``, so every row there but ``rx_law`` simulates the extracted core inside the schematic reference, DAC, divider and buffer, the trimmed f0 and Q among them. Its configuration of kind analog runs DRC, LVS and extraction, judges Q of the extracted core alone, and holds the planted layout fault, which LVS catches.
     - rows ``f0_trimmed``, ``q`` and the other rows of ``signoff/eista.toml`` on the extraction; ``signoff/eista_core.toml`` (DRC, LVS, extraction, row ``core_q``, layout fault)
   * - R9
     - An f0 error read as a signed percentage passes any model that predicts too low, since -10 lies below the 2% maximum of row ``model_f0``.
     - medium
     - f0_error_pct is defined as ``100 |f0_model - f0_sim| / f0_sim``, and its tests put the model both above and below the simulation.
     - ``tests/test_model.py`` (model 1% above, 1% below, 3% above and 2% below); row ``model_f0``
   * - R10
     - A code trimmed at 27 C is not held over temperature, since iref is constant and f0 follows mobility. At about 0.2 to 0.3% per degree, 10 to 15 C spends the whole 3%, while the trim bench trims again at each corner's own temperature and passes.
     - medium
     - With refsel low the code must be trimmed again after a change of temperature, as the datasheet's re-trim table states. With refsel high the on-chip reference holds the gm of the pair devices to its resistor, but one trim at 27 C and 3.3 V does not hold every chip over the whole range, so the code is trimmed again after a change of temperature or supply.
     - rows ``f0_one_trim`` and ``f0_one_trim_supply``; ``make drift`` (``doc/drift.txt``) and ``make one-trim`` (``doc/one_trim.txt``), and the re-trim tables of ``doc/datasheet.rst``

Cases worked through and found sound: the node equations and the sign of the CCCII+ copy, Q = 0.707 with C1 = 2 C2 and its flatness in R1/R2, R_x = 22.5 kohm for 1 MHz with 10 pF and 5 pF, the noise budget, the f0 spread arithmetic, the X-port signal current at 100 kHz (0.31 uA), the stopband at fast_cold, the capacitor area, the layout fault (C1 of 11.25 pF and C2 of 3.75 pF give Q = 0.577) and the run time of a whole sign-off.

Review of the layout and model plan
-----------------------------------

The plan for the drawn core and the model was read once more against the specification, the locked limits, the project as built and signoff's manual. Cases were worked through by reading the netlists and run logs and by arithmetic, with no simulation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Once the core has its layout key, a fault planted in its schematic alone is no longer simulated. The zp1-to-vdd patch edited only ``spice/eista_core.spice``, so the extraction of the unpatched GDS kept f0 at typ near 979 kHz and the fault would be missed. A model fault made in one view alone moves either q_model or q_sim, not both.
     - high
     - Each circuit slip is made in the schematic and in the Magic script, and its build (``make layout``) remakes the GDS, so LVS still matches and the extraction carries the slip. The zp1-to-vdd patch changes the core's netlist and one line of the script's wiring table.
     - ``[[fault]]`` zp1_to_vdd in ``signoff/eista.toml``, caught by row ``f0_untrimmed_typ`` at 1.373 MHz on the extraction; ``[[fault]]`` copy_legs_to_rails, which ties the drains of the Y-side copy legs to the rails in the conveyor's schematic and in the script, caught by row ``q`` (see the model fault below)
   * - L2
     - A command bench sees in $SIGNOFF_NETLIST only the cells of its own list. The trim bench listed the four leaves and took the core from its schematic include, so the trimmed f0 and Q stayed on the schematic core with nothing to say so.
     - high
     - eista_core is in the cell lists of the trim and model benches, the top level no longer includes the core's schematic, and both benches exit non-zero when $SIGNOFF_NETLIST does not define eista_core. The model bench reads the MIM units and the wiring of nodes a and b from that netlist.
     - ``tests/test_trim.py`` and ``tests/test_model.py`` (a netlist without the core, a missing netlist); rows ``f0_trimmed``, ``f0_trimmed_mismatch``, ``q``, ``q_mismatch`` and ``model_f0`` on the extraction
   * - L3
     - signoff reads the kit's cparasitic as an ideal element, so the conveyor's wire loads fail the core's LVS, and deleting them would strip them from the ``rx`` bench, which simulates the schematic conveyor.
     - medium
     - The loads carry xschem's lvs_ignore attribute. ``make netlists`` writes the conveyor twice, with its loads for its own benches and without them for LVS (``build/lvs/eista_cccii.spice``). The core's own estimated loads on a, b and in were dropped, since its extraction replaces them wherever the core is simulated.
     - LVS of eista_core; ``rx`` bench on the loaded schematic
   * - L4
     - A core bench that forces 10 uA into ib1 and ib2 turns both tails off, because each ib pin is a PMOS diode to vdd. Listing the buffer in the core's configuration to load node b fails every row, because a listed cell without a layout fails every row of kind analog.
     - medium
     - The core bench sinks 10 uA from each ib pin, and the buffer comes in as a plain include of its netlist with its own 10 uA sink.
     - row ``core_q``, 0.7081 to 0.7121 over the five corners on the extraction (CI run on commit 468a94e)
   * - L5
     - FIT_TO_PHASE is not second-order behaviour, and a model gives about 1.0003 where the filter gives about 1.01. Taking it, and ALPHA, from such a model moves the trimmed f0 by half of the 3% window.
     - medium
     - FIT_TO_PHASE stays measured on the extracted core at typ by ``make calibrate``, and ALPHA comes from the model at typ in the same run, over codes 32 to 128. At commit 8d4928a they were 1.0065 and 0.5436 (0.5392 from the filter itself), and with the 4 um NMOS tail, the redrawn array and the power-down holds they are 1.0088 and 0.5493 (commit 505f5c3). The model gives each X port Z_x = R_x + s L_x, fitted from 100 kHz to 2 MHz, and counts the MIM units, the extracted wiring and the buffer's input on nodes a and b.
     - ``eista/constants.py``; rows ``f0_trimmed`` and ``f0_trimmed_mismatch``; row ``model_f0``

Cases worked through and found sound: the layout fault (nine units on node a and three on node b give Q = 0.577 and an LVS mismatch once its build remakes the GDS), the Q margin against layout capacitance (about 0.95 pF more at node b would reach 0.7777), matching of k (Q moves by half of its error), unit matching for C1 = 2 C2, the model fault at k = 1/3 (Q = 0.530), the reach at full scale at slow_hot, and the CI time with extraction, DRC and LVS added.

Model fault
-----------

The planted model fault (``tests/faults/copy_legs_to_rails.patch``) ties the drains of the conveyor's Y-side copy legs, MPL3 and MNL3, to vdd and vss in place of zp and zn, in ``cells/eista_cccii.sch`` and in the wiring of ``layout/eista_core.tcl``. Its build remakes both conveyor netlists and the GDS, and LVS of the patched core matches. The model bench was run once at typ on a patched copy of commit 3469b63 (``signoff sim signoff/eista.toml model --corner typ``), against the same bench on the project as built:

.. list-table::
   :header-rows: 1

   * - Figure (typ, code 64)
     - As built
     - With the fault
   * - k of conveyor 2
     - 0.989
     - 0.331
   * - q_model
     - 0.7048
     - 0.5281
   * - q_sim (extracted)
     - 0.7095
     - 0.5289
   * - f0_model
     - 971.1 kHz
     - 977.5 kHz
   * - f0_sim (extracted)
     - 971.5 kHz
     - 973.2 kHz
   * - f0_error_pct
     - 0.04
     - 0.44
   * - Gain at 10 kHz, model and extracted
     - -0.183 and -0.213 dB
     - -0.183 and -0.231 dB
   * - Output noise, model and extracted
     - 85.7 and 86.1 uV
     - 77.9 and 77.9 uV

f0 hardly moves, as case R7 expects, so row ``model_f0`` stays met, and the fault is aimed at row ``q``. In the CI run on commit 468a94e, signoff's ``[[fault]]`` entry caught it there at every corner, with Q from 0.528 to 0.530.


Review of the built filter
--------------------------

What was built for the specification was read once more: the drawn core (its script, GDS, extraction and the kit's decks, rerun), the model, the trim and their tests (36 source mutations, each run against the tests, three also through signoff), and the datasheet against its records. A 300-sample mismatch run of the trim on the extracted core at typ and a run of the filter at seven crossing corners were made beside them. Nothing failed a row. The cases below are the changes asked for, and every one is now closed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The half devices in the middle of each 8-wide row of ``layout/eista_core.tcl`` were not mirrored (``flip = 2*i >= count+1`` left i = 4 unflipped), so the Z halves of both pairs and the L2 halves of the PMOS load sat side by side as two copies, where the script and the README claimed common centroid.
     - medium
     - ``2*$i >= $count``, so the right half of every row is mirrored from the middle.
     - ``tests/test_core_layout.py`` (each row's orientations as Magic placed them in ``eista_cccii.mag``); ``signoff run signoff/eista_core.toml``
   * - B2
     - In the MIM array every C1 unit had one outer edge with no neighbour and the C2 units none, and each column's TopMetal2 line ran to the topmost via, so the line of node a crossed both plates of node b. Wiring added 1.67% to C1 and 1.00% to C2 (-0.33% on Q), and a coupled 54.8 fF to b, which the design notes booked as ground load.
     - medium
     - The array holds three columns of four units (a, b, a) in a ring of dummy strips. Each column's line runs over its own units only, a vss shield lies in every gap between columns, and the vdd trunk runs between those of a and b. Wiring now adds 1.59% to C1 and 1.21% to C2, and a couples 26.7 fF to b, booked as coupling in the design notes.
     - ``tests/test_core_layout.py`` (each net's unit centroid and four neighbours for every live unit, from the script's table); the layout fault; the extraction in the design notes
   * - B3
     - The model's only judged row is f0, which is nearly blind to k and to which capacitor sits on which node. Swapping the nodes gives q_model 1.398 against q_sim 0.708 and still meets model_f0 (0.58%), and k = 1/3 moves the f0 error by 0.04%.
     - medium
     - Project row ``model_q`` holds the model's Q within 2% of the filter's at node b, at the same corner and code. Tests build the model from known capacitances and check that each lands on its own node, and check every transfer against the node equations solved directly.
     - row ``model_q`` at every corner; ``tests/test_model.py``; ``make mutations`` (``doc/mutations.txt``)
   * - B4
     - model_f0 compares the model's pole frequency 1/(2 pi sqrt(a2)) with the simulated -90 degree crossing at node b, which includes the follower delays. Like for like, the error at typ is -0.96% (0.25% reported) and at code 14 -1.88%.
     - medium
     - The model's f0 is the -90 degree crossing of its own v_b / v_in, follower delays included, and its Q the gain there over the gain at 10 kHz. The pole frequency is printed beside them as ``f0_pole_hz``. Like for like the model reads 0.43 to 0.88% low at code 64 over the five corners (design notes, section Model f0 read at the pole, not at the crossing).
     - row ``model_f0``; ``make model-codes`` (``doc/model_codes.txt``); ``tests/test_model.py`` (the crossing of a filter with known delays)
   * - B5
     - The trim clamped silently. From code 64 the used codes reach 0.472 to 2.285 MHz, but fits from 0.35 to 2.6 MHz were accepted and clamped to 255 or 14, and the comment on those bounds was false. Trimming at code 64 unchanged, with FIT_TO_PHASE dropped or inverted, or with ALPHA 0.5 still met f0_trimmed at every corner.
     - medium
     - ``choose_code`` refuses an f0 that no used code brings to 1 MHz by the procedure's law, in place of clamping. The trim bench also searches for the used code whose f0 lies nearest 1 MHz at the same corner and prints the distance of the trimmed code from it.
     - ``tests/test_trim.py`` (just inside and just outside both bounds, from codes 14, 64, 100 and 255); row ``trim_code_error`` (0 or 1 over the five corners, at most 1)
   * - B6
     - Eleven meaningful mutations passed all 499 tests: the copy delay dropped from the response, the x2 noise transfer, the node swap, the buffer input dropped from C2, the sign of the noise correlation and the correlation itself, the trim kept at code 64, FIT_TO_PHASE inverted, ALPHA 0.5, the node-a wiring dropped and the divider noise dropped.
     - medium
     - A test on values with a known answer for each: every noise transfer and the response against the node equations solved directly, the crossing of a filter with a known copy and follower delay, the capacitances of each node from known units and wiring, the sign of the correlation from records of a known correlated sum, the model's noise with a known correlation and divider density, and ALPHA against the law of the model's own record. The eleven slips are kept in ``tests/mutations.py``, and ``make mutations`` applies each to a copy and records the test that catches it.
     - ``tests/test_model.py``, ``tests/test_trim.py``, ``tests/test_benches.py``; ``make mutations`` (``doc/mutations.txt``)
   * - B7
     - f0 and Q are taken at node b, and the datasheet did not say so. Its Netlist column said extracted where the DAC, divider and buffer are schematics, codes found by search were called trimmed, out's DC level was given as 0.69 V above vcm where the record gives 560 to 808 mV, and the 1 MHz supply ripple read 1.6 to 2.0 mV where the record gives 1.3 to 2.0 mV.
     - medium
     - Definitions and labels corrected, and the figures taken from their records.
     - ``doc/datasheet.rst``, each table naming its run
   * - B8
     - The 0.5 V peak input rating rested on a 1.1 dB margin at slow_cold, where THD falls from -49.3 to -35.4 dBc between 0.4 and 0.6 V as the buffer's current source leaves saturation.
     - medium
     - The input is rated at 0.4 V peak. On the extracted leaves it keeps 7.9 dB of margin at slow_cold, and 0.5 V now misses -40 dBc there (-39.86 dBc), which the rating leaves out.
     - ``make thd-amplitude``, recorded in ``doc/thd_amplitude.txt``
   * - B9
     - The re-trim rule (about 9 C) ignores supply. f0 moves about 5%/V at a fixed code, so a 0.3 V change takes half of what the trim leaves, and the cold slope is 0.29%/C. Nothing says what the trim needs from a receiver (step, ADC rate, resolution, record length, noise).
     - high
     - The reference mode (refsel high), in which f0 at a fixed code moves far less over temperature than with refsel low, with its rows ``f0_one_trim`` and ``f0_one_trim_supply``. f0 against supply and temperature is recorded in both modes with the model beside the filter, and the re-trim rule is restated from that record for each mode. The trim was run on the step at out as an ADC samples it, with the filter's own noise, over sample rate, resolution and record length, and the datasheet states what the system must provide (section Trim in a receiver).
     - rows ``f0_one_trim`` and ``f0_one_trim_supply``; ``make drift`` (``doc/drift.txt``); ``make sampled-trim`` (``doc/sampled_trim.txt``)

Review of the plan beyond the specification
-------------------------------------------

The plan for one trim, power-down and the drawn macro was read by arithmetic and against the project's records, with no simulation. No limit was eased. D4 is closed by the drawn blocks and their rows. D5 is measured on the drawn macro and missed, and it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - f0_one_trim with the trim at 3.3 V and use at 3.0 or 3.6 V fails at every corner but typ. The measured 5%/V comes mostly from the conveyors' 1 um mirrors (about 4.4%/V) with iref held constant, and a plain K = 4 loop adds 3 lambda_p + lambda_n per volt (6 to 17%/V in f0).
     - high
     - Row ``f0_one_trim`` trims at the corner's own supply and 27 C. The reference's NMOS pair and PMOS mirror are cascoded (wide swing, each cascode gate set by 30 kohm of rppd in its diode branch), and its block testbench holds iout within 0.46% from 3.0 to 3.6 V at the five corners (0.52% at the crossings). The conveyors' part, the larger one, is taken up by E1 and F1 to F4 below, with rows ``f0_supply`` and ``f0_one_trim_supply`` for a trim at 3.3 V.
     - rows ``f0_one_trim``, ``f0_supply`` and ``f0_one_trim_supply``; ``make reference`` (supply_pct, ``doc/reference.txt``); ``make drift``; row ``ref_supply`` of ``signoff/eista_ref.toml`` on the extracted reference, 0.142 to 0.452%
   * - D2
     - pd high with refsel low left the iref transmission gate closed, so the bench's 10 uA kept flowing (10.3 uA against 1 uA). A reference turned off by holding its PMOS gate at vdd triggers its own start-up injector for as long as it is off.
     - high
     - on = refsel and not pd runs the reference, and not refsel and not pd passes the pin. The injector is gated by on, and the block turns off by a series switch in its loop. With pd high both paths are open and the DAC input is pulled to vss. The pin passes through an NMOS switch with a PMOS clamp to vdd, because a transmission gate's PMOS half turned on once the driven pin rose above vdd (see the design notes).
     - row ``pd_current`` at both levels of refsel, 0.3 pA to 2.1 nA over the corners (CI run on commit 468a94e)
   * - D3
     - A reference that never starts passed startup as first written, because out and iout sat at their dead values from t = 0, so the time to reach "their final value" read 0 us.
     - high
     - The expected value is the running operating point, found in the same deck with a .nodeset on the reference's gates. A window whose end lies outside the 5 mV band prints its whole length (45 us since E3), past the limit.
     - row ``startup``; ``[[fault]]`` startup_injector_off, caught at every corner with 45 us
   * - D4
     - Per-block rows as first written could not fail or judged the wrong thing. vcm noise is 18 to 30 uV against 200 uV whatever the divider does, while a 9 kohm switch in its string lowers vcm by 60 mV. A stuck bit gives steps of 0 and 2 LSB and passes a monotonic row, the reference's row judged start-up and not its function, and the buffer's row spent the chain's THD limit on the buffer.
     - medium
     - The locked rows vcm_ratio (0.495 to 0.505), dac_dnl (0.5 LSB with 10 samples), ref_supply (1%) and buffer_bandwidth (20 MHz). The divider's string is opened in power-down at both ends by a 20u/0.5u PMOS and a 6u/0.5u NMOS of about the same on-resistance, so vcm stays within 0.9 mV of vdd/2. Each row is judged on its drawn block's extraction.
     - rows ``vcm_ratio`` (0.49975 to 0.50005), ``dac_dnl`` (0.085 to 0.303 LSB), ``ref_supply`` (0.142 to 0.452%) and ``buffer_bandwidth`` (27.0 to 36.2 MHz), each in ``signoff run`` of the block's own configuration (``signoff/eista_vcm.toml``, ``signoff/eista_dac.toml``, ``signoff/eista_ref.toml``, ``signoff/eista_buffer.toml``)
   * - D5
     - The area budget of 0.06 mm2 was already exceeded by the blocks as sized (about 0.079 mm2 before the reference and routing).
     - medium
     - The whole IP is budgeted at 0.09 mm2, with the DAC's unit length and the divider's decoupling named as the places to save. The drawn macro measures 101,304 um2, of which its leaves take 78,618 um2. A 12 um DAC unit missed row ``dac_dnl``, and 1u/24u units for two LSBs took the DAC from 34,573 to 23,984 um2. Halving the decoupling would cost about 5 dB of supply rejection at 1 MHz, so it was not done. Missed.
     - ``eista.area_um2`` of ``signoff run signoff/eista_macro.toml``; open (``signoff/pending``, eista_area)

Cases worked through and found sound in the same reading: temperature tracking with refsel high (the kit's mobility exponents leave about 0.5% of f0, and rppd's drift is one-signed and within the rhigh knob), the reach with refsel high, headroom at slow_hot full scale with about 11 uA from the reference, start-up time, supply current near 157 uA at typ with refsel high, the reference's noise, ringing of the loop, and the CI time.

Review of the reference, power-down and one trim
------------------------------------------------

What was built for one trim was measured on the project as it stood: a fresh clone's CI, the crossings with the project's rows, a 90-point run of a receiver's own case (trimmed once at 27 C and 3.3 V, used at -40, 27 and 85 C and at 3.0 and 3.6 V, five processes, three passive corners), 300 mismatch samples of the DAC's steps on the schematic, 59 source mutations of the trim and bench code, and every document figure against its record. No limit was eased. E8 is closed by the drawn DAC and its row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Trimmed once at 27 C and 3.3 V with refsel high and then run at fast_cold (ff, bcs, -40 C, 3.6 V), f0 was 1.0337 MHz, outside the 3% window. At a fixed code f0 moved 3.7 to 6.3 %/V over the corners, worst cold, and the reference only 0.46% over the supply range. Row ``f0_one_trim`` trims at the corner's own supply and missed the case.
     - high
     - The links of f0's supply coefficient were measured and the largest, the NMOS tail, was made 4 um long at the same W/L. Two project rows judge the receiver's case: ``f0_one_trim_supply`` is met (0.987 to 1.021 MHz), and ``f0_supply`` is missed at 2.5 to 4.3 %/V against 1 %/V after three further steps recorded in the design notes, so it stands in ``signoff/pending`` with its best figure.
     - rows ``f0_supply`` and ``f0_one_trim_supply`` (bench ``supply``); ``make supply-links`` (``doc/supply_links.txt``); ``make one-trim`` (``doc/one_trim.txt``)
   * - E2
     - The pd bench's operating point converged only through ngspice's transient fallback at every corner, and at fs transistors, typical passives, -40 C and 3.0 V with refsel low it did not converge at all. Nodes with no DC path in power-down left the state undefined.
     - medium
     - Every node has a hold to a rail in power-down. The DAC takes pd and holds its outputs and each unit's drain at vdd, so every tail and mirror it feeds is off. The buffer holds node b and the core holds node a at vss, and the reference holds each node of its loop at a rail whenever it is off. At the five corners and at the ten crossings, at both levels of refsel, the operating point is found without the transient fallback (at the crossings by Newton's method in 11 runs and by gmin stepping in 9).
     - row ``pd_current`` (bench ``pd``) at the five corners; ``make crossings``, which records how each pd operating point was found and fails on a fallback (``doc/crossings.txt``)
   * - E3
     - The start-up row's guard against a reference that never starts hung on the deck's windows. With both cut to 20 us and the injector fault planted, the dead reference read 20 us and met the row, and a 50 mV band in place of 5 mV shortened the wake-up from 3.69 to 2.40 us.
     - medium
     - Each window is 45 us, more than twice the row's 20 us, and a test reads the windows and the band from the deck. A dead reference reads 45 us.
     - ``tests/test_startup_deck.py``; ``[[fault]]`` startup_injector_off
   * - E4
     - No test ran the code that turns simulations into sign-off figures. Twelve mutations changed a sign-off figure and passed every test and row at the corner run, among them trim_code_error against the trim's own code, a search one step short or taking the farther neighbour, the one-time trim at the corner's temperature, the startup windows and the headroom limit in Celsius.
     - medium
     - The trim, one-time trim and supply benches are tested with ngspice.run stood in for, on each run's code, temperature, supply and refsel and on how their figures are formed. ``benches/lib/search.inc`` is tested on a deck with a known law of f0 against code, including a case where the nearest code in f0 and in code differ.
     - ``tests/test_benches.py``; ``tests/test_search.py``; ``tests/test_ngspice.py`` (supply read-back)
   * - E5
     - The synthetic steps of the trim and fit tests came from the function under test, so a factor-2 error in its time scale passed every test, and worst-of picks were tested in one order only.
     - medium
     - Steps from ``scipy.signal`` of a known biquad, with and without a buffer pole, stand beside the old cases. The drift summary, the search's neighbour and the headroom record's smallest margin are tested with unequal values in both orders, the last now picked by ``eista.headroom``.
     - ``tests/biquad.py``, ``tests/test_stepfit.py``, ``tests/test_trim.py``; ``tests/test_drift.py``, ``tests/test_search.py``, ``tests/test_headroom.py``
   * - E6
     - The trim refused fits from 457.5 to 471.7 kHz and from 2.285 to 2.353 MHz (from code 64) although a used code lands within the window there, and the listed miss of the trim tests was that case.
     - low
     - The trim refuses a fit only when no used code lands within 3% of 1 MHz by its law, and returns the end code just past the law's reach. The listed miss passes and its marker is gone.
     - ``tests/test_trim.py``
   * - E7
     - The refsel-high re-trim rule counted only how far the supply moved, not which way, and no record gave the receiver's case. One figure was stale, several tables lacked netlist labels or left out the reference, three constants and the model-fault table were not dated, and this table was out of date in B6, D1, D4, R8, R10 and its list of open cases.
     - medium
     - The datasheet gives the re-trim rule as a table for each mode with the direction of the supply change, and the f0 error after a trim at 27 C and 3.3 V at each end of both ranges. The labels, dates and cases named were corrected.
     - ``doc/datasheet.rst`` against the CI run; ``make one-trim``; ``make drift``
   * - E8
     - On the schematic, 300 mismatch samples give the DAC's step from code 127 to 128 a sigma of 0.09 LSB and a worst of 0.45 LSB, against 0.5 LSB for row dac_dnl, so the drawn array has about 10% of margin for gradients and wiring.
     - low
     - The drawn DAC splits each MSB about the centre of one common-centroid array, with the sources joined symmetrically. Drawn as 0.5u/24u units, each extracted as a device of its own with its own width error, the worst step of 10 samples was 0.461 LSB. Units of 1u/24u for two LSBs, with bit 0 a single 0.535u/24u device, halve the width error per LSB, and the worst step is 0.303 LSB (127 to 128 step 0.144 LSB rms). Every unit of the schematic is now an instance of its own, so schematic runs carry the same spread.
     - row ``dac_dnl`` of ``signoff/eista_dac.toml``, 10 samples on the extracted DAC

Cases worked through and found sound in the same measurement: every CI figure reproduced from a second clone, the provenance of the command benches, the refusal bounds, the read-back of temperature and the errors on a missing netlist, the start-up fault at every corner, the drift over temperature after one trim at typical (+0.66% at 85 C, +0.59% at -40 C), the refsel-low re-trim rule, and the labels that were present.

Review of the plan for supply
-----------------------------

The plan's section on supply was read once more and f0's supply coefficient split by link in short runs of the schematic core (typ and slow_cold, refsel high, code 64, 4.56 and 6.17 %/V). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The plan named the 0.2 ib leg and the tail Vds as the cause. Split by link, the NMOS tail near weak inversion gave 1.96 %/V (2.68 at slow_cold), the conveyor with its tails held fixed 1.57 (1.99), and the 0.2 ib leg only 0.39 (0.52).
     - high
     - The links are recorded by a make target at the five corners, and the largest was fixed first. With the NMOS tail at 4 um its share is 0.49 %/V (0.66 at slow_cold).
     - ``make supply-links`` (``doc/supply_links.txt``, ``eista/links.py``, ``tests/test_links.py``)
   * - F2
     - Fixes in the bias chain alone cannot reach 1 %/V. With ideal tails f0 still moved 1.41 to 2.11 %/V, because the NMOS Y device's Vds and the PMOS pair's X copy follow the supply.
     - high
     - Cascodes in the signal path were tried where the headroom record showed margin. The NMOS Y cascode takes 0.6 to 1.0 %/V off but does not fit at full scale and 3.0 V, and the NMOS load cascode made the slow corners worse. With every link ideal the NMOS pair's body effect leaves 0.65 to 0.99 %/V, so row ``f0_supply`` stays open with its best figure (design notes).
     - row ``f0_supply``; ``make headroom`` (``doc/headroom.txt``, five corners and eight crossings in both modes)
   * - F3
     - Neither named form of a Vds-matched mirror input works. A fixed-bias cascode leaves the output's Vds moving 0.4 V per volt, and a replica stacked on the diode needs its gate 0.1 V above the tail's drain, which fails at typical 3.3 V.
     - medium
     - No such input is used. The NMOS tail was lengthened instead, which needs no loop. A Y cascode gated by a PMOS follower from x was tried and missed its margin at full scale (design notes).
     - ``make headroom``; the design notes
   * - F4
     - The budget did not match the records. At fast_cold the trim leaves 0.58% (half a step at code 43) and temperature 1.50%, and the trim budget's step fit and DAC steps add 0.6%, so 1 %/V gives 2.98%. A row at code 64 with one chord hid the trimmed code (6.24 %/V at code 43 against 5.78 at code 64).
     - medium
     - Row ``f0_supply`` is judged at the code trimmed at 27 C and 3.3 V, on the larger half-chord over 0.3 V at the corner's temperature (one run at 3.0 V and one at 3.6 V).
     - row ``f0_supply`` (bench ``supply``)

Findings of the receiver's trim, the model and the view
-------------------------------------------------------

The runs that built the receiver's trim, the model's reference mode and the behavioural view turned up cases G1 to G5 below; G6 is a fault of the documents. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A 200 mV step sampled at 8 bits over a 10 us record passes the fit and lands up to +5.2% from 1 MHz (fast_cold), outside the window. With the noise below one LSB the quantization error does not average out, and the residual stays below the 0.25% bound.
     - medium
     - None in the procedure, which does not know the ADC's LSB. The datasheet asks for at least 10 bits, or 12 where the noise at out is twice the filter's own (section Trim in a receiver).
     - ``make sampled-trim`` (``doc/sampled_trim.txt``)
   * - G2
     - The filter's own noise at out (100 to 122 uV rms from 10 kHz to 50 MHz) is about 0.2% of the trim bench's 50 mV step, against the fit's 0.25% residual bound. The 50 mV step holds the window only at 14 bits and is refused at twice the noise.
     - medium
     - The datasheet asks for a 200 mV step. The residual bound was kept, because it is what refuses clipped and non-second-order records.
     - ``make sampled-trim`` (``doc/sampled_trim.txt``)
   * - G3
     - A 200 mV step reads f0 0.6 to 0.8% lower than the 50 mV step on which FIT_TO_PHASE is calibrated, because of the filter's large-signal response, and moves the code by up to two steps (110 to 112 at slow_hot).
     - low
     - None. The worst error with the 200 mV step stays at +1.26% (typ), inside the 2% that the datasheet's requirements keep.
     - ``make sampled-trim`` (``doc/sampled_trim.txt``)
   * - G4
     - Read like for like, the model's f0 lies 0.43 to 0.88% below the filter's at code 64 and further below at the lowest codes (1.43 to 2.38% at code 14 over the corners and modes, past 2% at fast_cold and at slow_cold with refsel high), and the reference mode shows the same offset.
     - low
     - None. The cause was not found (design notes, section Model f0 read at the pole, not at the crossing), and the row at code 64 keeps more than half of its 2%. From code 21 up the model stays within 2% at every corner.
     - rows ``model_f0`` and ``model_q``; ``make model-codes`` (``doc/model_codes.txt``); ``make drift`` (``doc/drift.txt``)
   * - G5
     - The behavioural view's bench took the card's levels from the run's own operating point, so with refsel high the card read the undriven iref pin as if it carried 10 uA, and the view's f0 ignored the reference's current (945 kHz at out against 940 kHz from the filter at typ, 1.27% off at slow_cold).
     - low
     - The card's levels are always taken with refsel low, and the run's own mode sets only the AC of the filter and of the view. Project row ``view_f0_reference`` compares the view with refsel high.
     - rows ``view_f0`` and ``view_f0_reference``
   * - G6
     - Documents said one trim at 27 C and 3.3 V with refsel high holds every chip; two cases leave the window.
     - high
     - Documents say to trim again after a temperature or supply change.
     - datasheet's section Drift and trimming again
