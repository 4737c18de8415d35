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
     - The trim refuses a fit with f0 outside 0.35 to 2.6 MHz, Q outside 0.4 to 1.2 or a residual over 0.25% of the step, and never returns a code outside 14 to 255.
     - ``tests/test_trim.py`` (swapped, clipped, noisy, flat, inverted, non-finite, unsorted, short and input-step records)
   * - R7
     - Doubling the Z2 copy moves Q but not f0, and a model bench that prints only f0 would let the planned model fault move no printed figure.
     - medium
     - The model bench also prints q_model and q_sim, and the model fault is aimed at them.
     - ``model`` bench of ``signoff/eista.toml``; ``[[fault]]`` copy_legs_to_rails (row ``q``), see the model fault below
   * - R8
     - The trimmed f0 and Q rows are judged in a configuration of kind models, which simulates schematics and runs no DRC, LVS or extraction. With k = 1.1, Q is 0.744 on the schematic, and 0.5 pF of layout wiring at node b raises it to 0.785, above the 0.7777 limit, while every row still passes.
     - high
     - The drawn core gets a configuration of kind analog in which the trimmed f0 and Q hold at every corner with the extracted core inside the schematic DAC, divider and buffer. The planted layout fault is judged there, where LVS runs.
     - ``signoff/eista_core.toml`` (DRC, LVS, extraction, row ``core_q``, layout fault), and the layout key of ``eista_core`` in ``signoff/eista.toml``
   * - R9
     - An f0 error read as a signed percentage passes any model that predicts too low, since -10 lies below the 2% maximum of row ``model_f0``.
     - medium
     - f0_error_pct is defined as ``100 |f0_model - f0_sim| / f0_sim``, and its tests put the model both above and below the simulation.
     - ``tests/test_model.py`` (model 1% above, 1% below, 3% above and 2% below); row ``model_f0``
   * - R10
     - A code trimmed at 27 C is not held over temperature, since iref is constant and f0 follows mobility. At about 0.2 to 0.3% per degree, 10 to 15 C spends the whole 3%, while the trim bench trims again at each corner's own temperature and passes.
     - medium
     - The code must be trimmed again after a change of temperature, and the drift of f0 at a fixed code from -40 to 85 C is given beside the port table.
     - ``make drift``, recorded in ``doc/drift.txt``, and the drift table of ``doc/datasheet.rst``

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
     - row ``core_q``, 0.7065 to 0.7099 over the five corners on the extraction
   * - L5
     - FIT_TO_PHASE is not second-order behaviour, and a model gives about 1.0003 where the filter gives about 1.01. Taking it, and ALPHA, from such a model moves the trimmed f0 by half of the 3% window.
     - medium
     - FIT_TO_PHASE stays measured on the extracted core at typ by ``make calibrate`` (1.0065). ALPHA comes from the model at typ in the same run (0.5436 over codes 32 to 128, against 0.5392 from the filter itself). The model gives each X port Z_x = R_x + s L_x, fitted from 100 kHz to 2 MHz, and counts the MIM units, the extracted wiring and the buffer's input on nodes a and b.
     - ``eista/constants.py``; rows ``f0_trimmed`` and ``f0_trimmed_mismatch``; row ``model_f0``

Cases worked through and found sound: the layout fault (nine units on node a and three on node b give Q = 0.577 and an LVS mismatch once its build remakes the GDS), the Q margin against layout capacitance (about 0.95 pF more at node b would reach 0.7777), matching of k (Q moves by half of its error), unit matching for C1 = 2 C2, the model fault at k = 1/3 (Q = 0.530), the reach at full scale at slow_hot, and the CI time with extraction, DRC and LVS added.

Model fault
-----------

The planted model fault (``tests/faults/copy_legs_to_rails.patch``) ties the drains of the conveyor's Y-side copy legs, MPL3 and MNL3, to vdd and vss in place of zp and zn, in ``cells/eista_cccii.sch`` and in the wiring of ``layout/eista_core.tcl``. Its build remakes both conveyor netlists and the GDS, and LVS of the patched core matches. The model bench was run once at typ on a patched copy (``signoff sim signoff/eista.toml model --corner typ``), against the same bench on the project as built:

.. list-table::
   :header-rows: 1

   * - Figure (typ, code 64)
     - As built
     - With the fault
   * - k of conveyor 2
     - 0.989
     - 0.332
   * - q_model
     - 0.7050
     - 0.5295
   * - q_sim (extracted)
     - 0.7076
     - 0.5326
   * - f0_model
     - 970.7 kHz
     - 975.2 kHz
   * - f0_sim (extracted)
     - 973.1 kHz
     - 978.0 kHz
   * - f0_error_pct
     - 0.25
     - 0.28
   * - Gain at 10 kHz, model and extracted
     - -0.186 and -0.211 dB
     - -0.186 and -0.286 dB
   * - Output noise, model and extracted
     - 85.6 and 86.1 uV
     - 79.2 and 79.0 uV

f0 hardly moves, as case R7 expects, so row ``model_f0`` stays met, and the fault is aimed at row ``q``. In the CI run, signoff's ``[[fault]]`` entry caught it there at every corner, with Q from 0.532 to 0.534.

