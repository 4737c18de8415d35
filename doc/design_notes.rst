Design notes
============

Each note records a failure met while designing, its cause and its fix. Figures are from the schematic at the corner named, unless a note names the extracted core.

Conveyor loads starved the pair
-------------------------------

The first mirror loads (PMOS 2u/6u, NMOS 1u/8u) needed 2.24 V of Vsg at full scale, which pushed the Y-side NMOS pair device into triode at ss, 3.0 V, 85 C. R_x then rose at full scale instead of falling, and the log-log slope read a falsely good -0.45. The loads were widened to keep every pair and mirror device saturated (block testbench ``benches/blocks/eista_cccii.sp`` and its corner copies).

R_x slope against tail headroom
-------------------------------

Tails at 0.9 to 1.0 times ib with a smaller pair W/L gave a slope of -0.51 to -0.52 at typical, but the tail Vds fell to 0.16 V (NMOS) and 0.11 V (PMOS) at ss, 3.0 V, 85 C, below the 4 UT + 50 mV limit of 0.17 V. The tails were kept at 0.8 times ib, and R_x was trimmed on the NMOS pair length (1.15u) rather than on the PMOS pair width, which costs PMOS tail headroom. The slope is -0.53 at typical in the block testbench and -0.55 in the ``rx`` bench, where the DAC feeds the conveyors.

Q raised by the conveyor's mirror pole
--------------------------------------

With 4u/4u PMOS and 2u/4u NMOS mirror loads, the whole filter gave Q = 0.765 at typical against 0.704 expected from R_x and k (``make sim``). The gate capacitance of the three load devices on each mirror node puts a pole near 20 MHz inside the conveyor loop, so the X-port impedance rises with frequency (1.19 times R_x at 10 MHz). That adds about 20 ns to the s^2 coefficient of the filter, which lowers f0 and raises Q by several percent, and more so at high codes where R_x is small. The loads were cut to 1.5u/1.5u (PMOS) and 0.75u/1.5u (NMOS) at the same W/L, so Vsg and headroom are unchanged. Q fell to 0.714 and f0 rose from 948 kHz to 979 kHz at the nominal code.

Trimmed f0 low at fast_cold
---------------------------

With alpha = 0.5 and the fitted f0 taken as it is, the trimmed f0 at fast_cold was 965.6 kHz, below the 970 kHz limit (``signoff run``). Two errors added up. The filter is not exactly second order (see the previous note), so the step fit at out reads f0 about 1.2% above the -90 degree crossing at node b at every corner. The f0 law is also steeper than the square root (f0 goes as code^0.54), so a step from code 64 to 33 overshoots. Both constants were then taken from schematic runs at the typical corner by ``make calibrate`` (ALPHA = 0.543, FIT_TO_PHASE = 1.0119), and the trimmed f0 lay from 995.8 kHz to 1004.1 kHz over the five corners. Since the core is drawn, ``make calibrate`` measures FIT_TO_PHASE on the extracted core and takes ALPHA from the model (see the notes below).

DAC buffer sink 25% high
------------------------

A single wide finger (8u/6u) scaled from the reference mirror's W/L gave 12.5 uA on ibuf in place of 10 uA, because the reference mirror is made of 0.5u-wide fingers and a wide finger does not follow their ratio. ibuf is now 31 fingers of 0.5u at half length, which gives 10.2 to 10.7 uA over the corners.

Buffer pole and noise
---------------------

The first buffer (follower 20u/0.5u, source 8u/2u, mirror 4:1) had its pole at 19.5 MHz at ss, 85 C, because the follower ran in strong inversion, and left 0.19 V of margin on the current source at ss, -40 C. A 40u follower then gave 14 to 16.5 uV of noise, mostly the ib diode's channel noise multiplied by the mirror ratio. The follower is now 80u/0.5u near weak inversion, and the mirror is 3:1 at l = 3u. The pole is at least 26.9 MHz and the noise at most 11.6 uV (``benches/blocks/eista_buffer.sp`` and its corner copies).

Testbench traps
---------------

A ``.save`` list also removes the vectors of a ``.noise`` analysis, so the noise decks save nothing. Vectors made with ``let`` belong to the plot that is current, and are lost to the next analysis, so values carried across analyses are held in ``set`` variables. The kit's model files define a function named ``max``, so control blocks use ``vecmax``. Once the core came from signoff's extraction, ``spice/eista.spice`` stopped including it, and the headroom decks that the Makefile assembles itself stopped with an unknown eista_core, so they include the core's schematic and the reference's netlist themselves. ngspice prints a long measure name without the space before its equals sign, so a figure that a script reads is echoed under its own name rather than taken from the meas line. With the start-up windows lengthened to 45 us, the measure at the end of the last window failed, because the stop time printed into the control block rounds above the transient's own end, so the run now goes 100 ns past it. The first crossings target that recorded how each pd operating point was found failed on its own header, which names transient_fallback, so it now searches the record lines alone. The trim's bound tests carried figures worked out for ALPHA = 0.5436 and failed once make calibrate gave 0.5493, so they now pass that alpha explicitly.

Trim constants on the extracted core
------------------------------------

The extraction adds about 220 fF of wiring on node a and 105 fF on node b beyond the MIM units, against the 80 fF and 60 fF that the schematic estimated. Q at the nominal code fell from 0.714 to 0.708 and f0 from 979 kHz to 973 kHz (``ac`` bench at typ). The step fit then read f0 only 0.65% above the -90 degree crossing, so the schematic's FIT_TO_PHASE of 1.0119 trimmed 0.5% high (1.0053 MHz at typ, ``signoff sim signoff/eista.toml trim --corner typ``). ``make calibrate`` now runs on the netlist of ``signoff extract signoff/eista_core.toml`` and gave ALPHA = 0.5392 and FIT_TO_PHASE = 1.0065, and the trimmed f0 at typ is 997.3 kHz. ALPHA has since been taken from the model (0.5436, see the note on the model below), which leaves the trimmed code at typ at 67 and the trimmed f0 at 997.3 kHz.

Guard rings too close on one-sided devices
------------------------------------------

The kit's MOS generator places its guard ring 0.22 um from the device on the side without a gate contact. On the thick-oxide devices that broke pSD.i1 and pSD.j1 (0.40 um) on 36 and 23 gates of the first conveyor cell (signoff DRC). Every conveyor device is now drawn with set_y_to_guard 0.42.

NMOS load row off grid
----------------------

The pair rows and the PMOS load row are split into half-width devices in common-centroid order (dummy Y X Z Z X Y dummy). Halves of the 0.75 um NMOS loads would put the gate edges at 0.1875 um from the centre, off the 5 nm grid. That row keeps single-finger devices (dummy L2 L1 L3 dummy) with the diode in the middle.

Stacked TopVia1 on neighbouring pads
------------------------------------

Each conveyor pad rises on Metal4 to its TopMetal1 trunk. The signal pads are 1.6 um apart, and a 2 x 2 array of TopVia1 cuts on each riser broke TV1.b where zn and zp of conveyor 2 land side by side on the trunk of node a. Each riser now lands with one column of cuts.

Extracted conveyor nets against the estimates
---------------------------------------------

The conveyor's wire loads in its schematic (cparasitic) are estimates for the ``rx`` bench and the block testbench. The extraction of the drawn core (``signoff extract signoff/eista_core.toml``, every capacitor on the net summed) gives the figures below. Nodes a and b leave out the capacitance between them, which has its own row. The mirror nodes dpn and dnp come out at about twice the estimate, partly from each load gate to its own guard ring and well, but they stay small against the pair's gate capacitance, and Q of the extracted core is 0.710 at typ. The bias net ib includes its Metal4 riser and TopMetal1 trunk to the core's pin.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate (fF)
     - Extracted core (fF)
   * - dpn
     - 5
     - 10.3
   * - dnp
     - 5
     - 7.2
   * - sp
     - 20
     - 38.5
   * - sn
     - 5
     - 16.2
   * - ib (ib1, ib2 with their trunks)
     - 20
     - 97.1, 96.0
   * - node a, beyond the eight MIM units
     - 80
     - 159.8
   * - node b, beyond the four MIM units
     - 60
     - 60.7
   * - between nodes a and b
     - 0
     - 26.7
   * - in
     - 10
     - 23.0

Node x of each conveyor is node a or b of the core. Their estimates add the core's former wire loads (30 fF each) to those of the conveyor ports that sit on them (x 30 fF, zn and zp 10 fF each).

Capacitor array edges and line crossings
----------------------------------------

The first array held 4 x 4 whole units, with C2's four in the middle, C1's eight around them and dummies at the corners. Every C1 unit had one outer edge with no neighbour, and each column's TopMetal2 line ran up to its topmost via, so the two middle columns carried a line of node a across both plates of node b. The extraction put 54.8 fF between a and b, which the table of extracted conveyor nets above counted on both nodes, as if it went to ground.

The array now holds three columns of four units (a, b, a) inside a ring of dummy strips, 2.3 um wide with both plates on vss. The units of a and of b centre on the middle of the array, and every unit has a neighbour at the same gap on each side. Each column's line runs over its own units only, a vss shield on TopMetal2 lies in every gap between the columns, and the vdd trunk runs between the trunks of a and b. The core shrank from 132.0 x 229.6 um to 110.0 x 231.0 um (25,406 um2), because the array lost a column and its ring is of strips.

The table compares two extractions (``signoff extract signoff/eista_core.toml eista_core``), of the script before the change and after it. C1 and C2 count their MIM units at 1.2549 pF each (the kit's typical 1.5 fF/um2 and 40 aF/um) and every extracted capacitance from the node to nets other than the other node. The coupling between a and b is given on its own row.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 x 4 array
     - Array in a ring of strips
   * - Wiring from node a to other nets
     - 167.5 fF (1.67% of C1)
     - 159.8 fF (1.59%)
   * - Wiring from node b to other nets
     - 49.9 fF (1.00% of C2)
     - 60.7 fF (1.21%)
   * - C2/C1
     - 0.4967
     - 0.4981
   * - Coupling between a and b
     - 54.8 fF
     - 26.7 fF
   * - Q of the core alone at typ (row core_q, ``signoff run signoff/eista_core.toml``)
     - 0.7081
     - 0.7101

Most of the coupling left is not in the array's lines. About 9.5 fF runs between the plates of the a and b columns across their 3.13 um gaps, which vanished in a trial with the gaps widened beyond the extractor's 8 um halo. About 12 fF lies inside conveyor 2, whose X track and trunk (node b) run beside those of Y, zn and zp (node a), as Magic's extraction of the cell eista_cccii alone with its pads labelled shows, and about 5 fF lies on its pad risers. Node a also carries conveyor 1's X port and conveyor 2's Y and Z ports, so C2/C1 stays below 0.5.

Model Q low without the copy delay
----------------------------------

The first model took each X port as R_x + s L_x and the copy gain k as a real number, and it read Q = 0.7021 against 0.7076 from the filter at typ (``signoff sim signoff/eista.toml model --corner typ``). The fitted inductance is small (about 5.4 uH, 34 ohm of reactance on 22.6 kohm at 1 MHz), so it moves f0 by a few ppm and cannot explain the gap. Conveyor 2's follower lags by about 0.83 ns and its Z mirror by about 1.0 ns, and the copied current that feeds node a carries both. In D(s) that adds g2 k tau C2 R1 to the s^2 coefficient (0.8% at the nominal code), which lowers f0 and raises Q. The model now fits both delays from the phase of the follower gain and of the copy gain over 100 kHz to 2 MHz, and reads Q = 0.7050 and f0 = 970.7 kHz against 973.1 kHz from the filter.

Model noise high with uncorrelated sources
------------------------------------------

With every noise source taken as independent, the model gave 101.2 uV of output noise against 86.1 uV from .noise on the filter at typ. Conveyor 2's Z noise current, measured with its X port open, is mostly the response of its Z devices to the X port's own noise voltage (its density is that voltage over R_x within 1%), so the two are strongly correlated and partly cancel at node b. The model bench now runs a third .noise on v(x2) + 20 kohm times the Z current, takes the real cross-spectrum from the three densities, and carries the correlated part of the Z current with the X voltage. The model then reads 85.6 uV. Correlation between the two conveyors through the DAC is still neglected.

Model fault first drawn with open drains
----------------------------------------

The first form of the planted model fault left the drains of the Y-side copy legs unconnected in the schematic and in the layout script. LVS of the core then failed (20 PMOS devices in the layout against 18 in the schematic), because each copy leg is drawn as two half devices in the common-centroid row, and with their drains open the two halves no longer merge into one parallel device. The fault now ties the drains to the rail tracks that the same rows already reach (vdd for MPL3, vss for MNL3), in both views, and LVS of the patched copy matches.

Reference drift with rppd alone
-------------------------------

With the reference's resistor all rppd (about 10.6 kohm, +170 ppm/K), f0 at code 64 with refsel high still fell with temperature, by +3.5% at -40 C and -1.7% at 85 C against 27 C (typical process, 3.3 V, schematic). The gain of the pair devices falls faster than the constant-gm loop predicts in moderate inversion, and the PMOS pair follows the reference only through the ratio of the carrier mobilities. A section of rhigh (-2300 ppm/K) in series gives the resistor a negative coefficient. With 1.7 um of rhigh beside 30 um of rppd, f0 stays within +0.7% and -0.1% over the range at typical, +1.2% at ff and +0.8% at ss (3.3 V).

Reference started without its injector
---------------------------------------

With the start-up injector's gate tied to vss, the reference still started on the supply ramp and the start-up row was met, so the planted start-up fault would have gone uncaught. The PMOS gate line was held near vss by its wiring and junction capacitance while vdd rose, which turned the mirror on. A 10u/10u PMOS capacitor from the gate line to vdd now makes it follow the supply, and a 10u/10u NMOS capacitor holds the NMOS gate line at vss. Both also filter the gate lines. The zero-current state then holds for the whole 30 us window without the injector, at every corner.

Start-up sense node kicked above vdd
------------------------------------

The first start-up pull-up was one 0.5u/40u PMOS with its gate on the enable. With the injector's gate tied off, the sense node kept only junction capacitance, and the enable's edge at pd high coupled through the long gate and lifted sense to 4.1 V. The transient then stopped with a time step too small at that edge. The pull-up is now a small enable PMOS at vdd in series with a long PMOS whose gate is on vss, so no switching gate faces the sense node.

Open loop branch floating at cold corners
-----------------------------------------

The series switch alone left the NMOS side of the opened branch (cn and gn) floating at about 0.2 V. At slow_cold and fast_cold, with the start-up fault planted, the pd edge then stopped the transient with a time step too small, which signoff counts as a crash and not as a catch. MSC now holds cn, and through RN the NMOS gate line, at vss while the block is off. The injector is gated off at the same time, so the pull-down never fights it.

iref pin leaking through the open gate in power-down
----------------------------------------------------

The iref pin first reached the DAC through a transmission gate. With the path open and the bench's source still driving the pin, the pin rose above vdd until the PMOS half of the gate, whose gate sits at vdd, turned on and passed the whole 10 uA into the DAC input. With refsel high the DAC then took 19.9 uA in place of 10 uA, and in power-down the current ran to vss through the DAC input's pull-down (``make block-eista_ref``). The pin now passes through an NMOS switch alone, which conducts well at the DAC diode's 1.0 to 1.1 V, and a PMOS clamp with its gate at vdd returns a driven current to vdd once the pin rises about 0.5 V above it. Power-down then draws 2.2 nA at most with iref driven, at both levels of refsel (row ``pd_current``).

Operating point of the whole filter with the reference on
---------------------------------------------------------

With refsel high the operating point of the whole filter failed at ss, 3.3 V and 55 C (gmin and source stepping both failed). Newton's method converges there with more iterations, so the testbench fixture sets itl1=1000. The reference alone converged at the same point.

Tail headroom with the reference at fast resistors and hot
----------------------------------------------------------

The reference's current goes as 1 / (mu Cox R^2), so it is highest where the transistors are slow and hot and the resistors fast. At ss transistors with bcs resistors and capacitors, 85 C and 3.0 V, a crossing that the sign-off corners leave out, it gives 17.0 uA, and at full scale both conveyors' tails fall 46 to 62 mV below 4 UT + 50 mV with the input 0.1 V off vcm (``make headroom``, schematic core). The conveyors' tails were sized for the 40 uA of full scale from a 10 uA pin. Codes up to 190 keep every tail margin there, and f0 at code 190 is already 2.04 MHz, so neither the trim nor the reach rows use the codes that lose it. The case is recorded in ``doc/headroom.txt`` and listed in ``signoff/pending``, because the tails are drawn in the core and are resized only with the core's next layout.

Divider switch moved vcm
------------------------

The divider's first power-down switch was one 20u/0.5u PMOS at the top of the string. Its 0.3 to 0.4 kohm sat in the upper half only, so vcm fell by up to 3.3 mV at 3.0 V and the ratio read 0.4989 at the crossings (``make crossings``). A 6u/0.5u NMOS at the bottom of the string now has about the same on-resistance, so the two halves stay equal, and vcm lies within 0.8 mV of vdd/2 at every corner and crossing run (ratio 0.49970 to 0.50008). With pd high both switches open and a small NMOS holds vcm at vss.

Trunks shorted through the 4 um tail row
----------------------------------------

With the NMOS tail and its diode redrawn at L = 4 um, LVS put every terminal of both devices on vss (``signoff run signoff/eista_core.toml --only drc,lvs``). The generator's Metal2 gate pad spans nearly the whole 4 um gate, so the sn and vss trunks that cross the row from the tail's tracks to channel bc touched a gate pad, and before that the row's left guard ring met a gate stub of the NMOS pair (M2.a). The gate pads are now cut to 20% of the gate (viagate 20), and the row starts at 15.25 um so that both trunks fall between a strip and its gate pad and the ring clears the pair's stubs. DRC and LVS then pass. The small NMOS that holds node a in power-down first broke M2.d, because its via landings alone are below Metal2's minimum area, and each landing is now extended along its strip.

f0 against supply after one trim at 3.3 V
-----------------------------------------

With refsel high, f0 at a fixed code moved 3.8 to 6.2 %/V over the five corners (``make supply-links`` on the conveyor as it was, code 64), and after one trim at 27 C and 3.3 V the filter reached 1.0337 MHz at fast_cold and 3.6 V (``signoff sim signoff/eista.toml supply``), outside the 3% window. The split by link put 1.95 %/V (2.69 at slow_cold) on the NMOS tail. Its Vds is the pair's source node, which follows vdd/2, while its diode's Vds stays at one Vgs, and near weak inversion at L = 1 um its drain conductance is high. The tail and its diode are now 4 um long at the same W/L, so the tail keeps its Vds and its headroom. Its share fell to 0.49 %/V (0.66 at slow_cold), the coefficient at code 64 to 2.6 to 4.2 %/V, and the supply rows read 2.5 to 4.3 %/V at the trimmed codes, with the filter at 0.987 to 1.021 MHz after one trim (``signoff/pending``, the extracted core).

Row f0_supply (1 %/V) is still missed. Three further steps were tried on the schematic core, each a run of the whole filter with the conveyor's netlist edited outside the project (not kept):

1. Cascodes on the Y devices of both pairs, the NMOS one with its gate on sp and the PMOS one with its gate on sn, so that the Y devices' Vds follows the X devices'. The coefficient fell by 0.6 to 1.0 %/V, but at full scale, 3.0 V and the input 0.1 V above vcm the NMOS cascode sat 0.07 to 0.71 V inside triode. With its gate on a PMOS follower from x it still missed its margin by 20 to 70 mV at slow_cold and slow_hot and by 0.30 V at the crossing ss_fastrc_hot. A cascode on the PMOS pair's NMOS load, with an ideal gate bias, raised the coefficient at the slow corners by 0.3 %/V.
2. A cascode on the 0.2 ib leg, its gate from a second ib diode stacked under the first. It fits (0.59 V of margin) and takes 0.3 to 0.5 %/V off, but it lowers the ib pins by one Vsg, which the DAC's sinks must give up at 3.0 V, and the coefficient stays at 2.2 to 3.9 %/V.
3. Every bias link made an ideal copy (the tails, the leg, ideal 10 uA sinks) with both Y cascodes in place. What was left was 0.65 to 0.99 %/V at the five corners, and with the NMOS pair's bulk tied to its source it fell below 0.6 %/V at typ, slow_cold and fast_cold. That remainder is the body effect of the NMOS pair, whose source follows vdd/2 while its bulk stays on the substrate. The reference and the DAC add 0.25 to 0.63 %/V on top (``doc/supply_links.txt``).

So even with every link that fits made ideal, the coefficient stays above 1 %/V at the cold corners, and the row stands in ``signoff/pending`` with its best figure. Row ``f0_one_trim_supply``, f0 after one trim at 27 C and 3.3 V and use at 3.0 and 3.6 V at the corners' temperatures, is met on the trim bench's 50 mV step with no mismatch. The datasheet (section Drift and trimming again) gives the cases in which one trim leaves the window.

Floating nodes in power-down
----------------------------

With pd high the DAC's input is pulled to vss, so every unit, tail and mirror turns off, but many nodes were left with off devices alone around them. In the reference these were the PMOS gate line and its cascode (gp, cp), the cascode sources f1 to f3, h1, dout, d1, d2 and the start-up node sup, and the middle node of either mode gate (on_mid with refsel low, pin_mid with refsel high). In the DAC they were ib1, ib2 and ibuf, which only the idle diodes of the conveyors and the buffer held, and the drain of every unit whose switch was off. In the core they were node b and node a. Their voltages were set by leakage, so the pd bench's operating point was found only by ngspice's transient fallback (``Transient op started`` in the run's log) at slow_cold and at the crossings ss_cold_3v6, ss_fastrc_cold and fs_cold, and at fs transistors, typical passives, -40 C and 3.0 V with refsel low it did not converge (time step too small).

Each of these nodes now has a hold to a rail. The DAC takes pd, inverts it and holds its three outputs and each unit's drain at vdd, so every tail and mirror fed from it is off. The buffer holds node b at vss. The reference holds its loop whenever it is off (PMOS to vdd gated by on, NMOS to vss gated by onb), so the unused reference is also defined with refsel low. on_mid and pin_mid are held at vdd by PMOS gated by the other gate's output, which is low wherever the stack can float and high wherever the hold would fight it. The first holds were 0.5u/0.5u. With them the startup bench's transient stopped at the pd edge at slow_cold (time step too small). At that edge the holds pull the DAC's drains and outputs up while its input is still discharging, so they fight units that still conduct. With every hold at 0.5u/2u, still far stronger than leakage, the startup bench runs at every corner and its planted fault is still caught. Power-down draws at most 2.55 nA (fast_hot) at the five corners. Because node b now wakes from vss, the wake-up at slow_cold takes 5.36 us in place of 4.52 us. f0 at code 64 and typ moves from 973.02 to 972.99 kHz, and the supply current is unchanged.

Node a lies inside the core, and nothing outside the conveyors can reach it without current. Holding b at vdd instead would pull a up through conveyor 2, but it drew 2.5 to 44 uA through the conveyors. Without a hold on a the fallback remained at typ, slow_cold, ss_cold_3v6 and ss_fastrc_cold, and fs_cold with refsel high did not converge (``make crossings``). The core now takes pd and holds a at vss with an NMOS of 0.5u/2u, drawn between the two conveyors with a Metal4 riser from each terminal to its trunk. The pd bench then converges without the fallback at the five corners and both levels of refsel (``signoff sim signoff/eista.toml pd``, extracted core), and the wake-up at slow_cold takes 5.57 us (row ``startup``).

Drawn divider
-------------

The divider is drawn by ``layout/eista_vcm.tcl``. Its eight rppd sections (1u x 105u, ``bar 0``) and two dummies stand in one row of ten columns with their guard rings abutting, so the shared ring sides form one substrate tie on vss. Every section has the same orientation, with its first schematic terminal at the top. From the left the columns are dummy, R4, R5, R3, R6, R7, R2, R8, R1 and dummy, which puts the centroid of the upper half (R1 to R4) and of the lower half (R5 to R8) on the middle of the row. Each link between sections is a Metal2 line on a ring side between its two columns, reached from the heads through Metal3 jogs above and below the row. The dummies' heads are tied to the ring. ``tests/test_vcm_layout.py`` checks the column table against the schematic's sections and both centroids.

The four MIM units (40.8 um) form a 2 x 2 block beside the row. Abutting units would leave their top plates 1.6 um apart, under TM1.b, so the top plates are joined into one TopMetal1 plate, which carries the vcm port on the right edge. The bottom plates merge on Metal5 and reach vss through a Metal5 tab over the channel between the row and the block. The switches sit in one row under the block (hold, NMOS switch, inverter, PMOS switch), with string brought down the channel on Metal4. TopMetal2 is not used, and Metal5 and TopMetal1 carry only the MIM block and the port stacks.

The cell is 112.0 x 116.08 um (13,001 um2), with its origin at the lower left corner. Every port is a 3 x 3 um TopMetal1 square on the cell's edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Square (um)
     - Edge
   * - vdd
     - x 43.23 to 46.23, y 0 to 3
     - bottom
   * - vss
     - x 23.00 to 26.00, y 0 to 3
     - bottom
   * - vcm
     - x 109.00 to 112.00, y 72.58 to 75.58
     - right
   * - pd
     - x 38.08 to 41.08, y 0 to 3
     - bottom

``signoff run signoff/eista_vcm.toml`` ends SIGNOFF PASS, with zero DRC errors and a unique LVS match, and ``layout/check_rules.py`` finds no LU.b or wide-line violation. The bench ``benches/vcm.sp`` holds pd low through 1 kohm and loads vcm with the gate of a 10u/1u sg13_hv_nmos, as the driving stage's input device would. On the extracted layout the ratio vcm/vdd is:

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm/vdd
   * - typ
     - 0.49994
   * - slow_cold
     - 0.49975
   * - slow_hot
     - 0.49986
   * - fast_cold
     - 0.49997
   * - fast_hot
     - 0.50005

The decoupling keeps its four units. Fewer units would still meet the noise budget: the string's 54.8 kohm, shaped by its own pole and by the filter's response (1 MHz, Q = 0.707) and integrated from 10 kHz to 1 MHz, gives 17.8 uV at the output with four units, 22.3 uV with two and 25.7 uV with one at 27 C, and 19.8, 25.6 and 30.3 uV at 85 C with the resistors 25% high (a calculation, not a run), all within the 40 uV that the budget gives vcm. The decoupling, however, also sets the divider's pole at about 290 kHz, and the supply rejection of out against vcm at 1 MHz (-14.1 to -17.8 dB in ``doc/psrr.txt``) comes mostly from supply ripple on vcm. Two units would move the pole to about 580 kHz and, by the same arithmetic, lose about 5 dB there. Drawn with four units the divider takes 13,001 um2, about 5,800 um2 less than the estimate in the datasheet's area table, so the estimated total falls to about 83,300 um2 against the 90,000 um2 budget without that loss.

Bias DAC layout
---------------

The DAC is drawn by ``layout/eista_dac.tcl``. The sinks of both outputs and the 32 units of the reference diode MR are 1u/24u units, each carrying two LSBs, in one array of 6 columns by 48 rows inside a ring of dummies whose terminals are tied to vss. Bits 1 to 7 of an output take 1 to 64 units, and bit 0 is one device of 0.535u/24u in a unit's place. The upper half of the array is filled from the centre out in a sequence in which every ninth unit belongs to MR and the two outputs alternate. Unit u of an output (1 to 63) belongs to bit 7 less the number of trailing zeros of u, so every bit is spread evenly over the sequence. The lower half is the point mirror of the upper half, so every net of more than one unit has its centroid at the centre of the array and the MSB of each output is split about it. The last pair of the sequence is bit 1 of ib1 and bit 0 of ib2, whose mirrors are bit 1 of ib2 and bit 0 of ib1, so these single devices sit in the four corners of the live array. The script checks every net's unit count and centroid before drawing.

Odd columns are mirrored, so sources face sources across a gap, where a Metal2 bridge in every row joins them onto a vss line. The four vss lines lie symmetrically about the centre and are tied together by a Metal4 bus below the array and a Metal3 rail above it. A substrate tie runs in every column gap and around the array. Each live column carries one Metal3 drain line per net over its units, which joins that net's Metal4 bus below the array. The dummy rows above and below are full units. The dummy columns at either end are 1u/2u devices, because a live unit sees only the diffusion across its source gap, and a full-length dummy there would cost 22 um of width on each side.

The switches, the holds, the buffer sink MB (four fingers of 3.875u/12u) and the pd inverter stand in one row below the buses, in bit order, between two channels of Metal3 tracks. Neighbouring devices of the same size share a side of their guard rings (ten switches of bit 0 to 4, each pair of bits 5 to 7, and the 19 holds), which shortens the row from 223 um to 164 um. The array starts 22.6 um from the left edge, so that its first vss line and drain lines stay clear of the bus trunks.

The cell is 193.135 um by 124.185 um (23,984 um2), with its lower left corner at y = -35.255 um. Every pin is a 3 um TopMetal1 square on the left edge, centred 1.5 um from it.

===========  ============
Pin          Centre y (um)
===========  ============
vdd          -8.5
vss          -3.5
iref         1.5
b0 to b7     6.5 to 41.5, 5 um apart
ib1          46.5
ib2          51.5
ibuf         56.5
pd           61.5
===========  ============

The schematic (``cells/eista_dac_sch.py``) gives every 1u/24u unit of the outputs an instance of its own, as the extraction does, so that each carries its own mismatch. MR stays one device of 32 fingers, because the headroom and supply-link benches read its current by name, and its width error moves only the gain. With this schematic the filter reaches 402.6 kHz at the lowest used code and 1.984 MHz at full scale at typ, and 396.4 kHz and 1.960 MHz with refsel high (``signoff sim signoff/eista.toml range --corner typ``).

The bench ``benches/dac.sp`` feeds iref from 10 uA with 10 Mohm across it, drives each code pin through 1 kohm and loads ib1 and ib2 with the conveyor's bias diode (200u/1u in 10 fingers, MPB of the conveyor) and ibuf with the buffer's 6u/3u diode. It steps through codes 14 to 255 with ``alter`` in one run, so a sample keeps its mismatch, and ``python3 -m eista.post dnl`` takes each step of ib1 and ib2 against iref/64. The rms of the step from 127 to 128 is taken over both outputs of the 10 samples.

=========  ==========  ==============  ====================  ===========================================
Netlist    Mismatch    dac_dnl (LSB)   127 to 128 rms (LSB)  Run
=========  ==========  ==============  ====================  ===========================================
Schematic  none        0.005           n/a                   ``signoff sim ... --schematic --samples 0``
Schematic  10 samples  0.119 to 0.293  0.141                 ``signoff sim ... --schematic``
Extracted  none        0.013           n/a                   ``signoff sim ... --samples 0``
Extracted  10 samples  0.085 to 0.303  0.144                 ``signoff run signoff/eista_dac.toml``
=========  ==========  ==============  ====================  ===========================================

On the extraction the worst step is 127 to 128 in four samples and 31 to 32, 63 to 64, 191 to 192 or 239 to 240 in the others.

Step spread and the unit's width
--------------------------------

The kit gives every device a width error of 3 nm whatever its width, and a threshold error of 7 mV um over the square root of its gate area. The earlier array of 0.5u/24u units took 255 devices in the step from 127 to 128, and its rms on the extraction was 0.223 LSB, against 0.09 LSB on a schematic of multi-finger sinks. A unit of 1u/24u halves the relative width error per LSB and the number of devices in that step. The gate area per LSB (12 um2) is unchanged, so the threshold term is not reduced, and it is now the larger part of the spread. The rms of 0.14 to 0.17 LSB is therefore close to what this area allows. The first draft of this array, with bit 0 at 0.5 um, gave 0.182 to 0.351 LSB and an rms of 0.173 LSB on the extraction (``signoff run signoff/eista_dac.toml``), and a set of 10 samples can still reach about 0.35 LSB. A smaller spread needs more gate area per LSB, at the same W/L.

Bit 0 narrower than half a unit
-------------------------------

Drawn 0.5u/24u, bit 0 carried 0.932 LSB, because of the narrow-width effect, so every odd step was 0.068 LSB short and every even step 0.073 to 0.076 LSB long without mismatch (``signoff sim ... --samples 0``, schematic and extracted alike). At 0.53 um the schematic's worst step fell to 0.015 LSB and at 0.535 um to 0.005 LSB, so bit 0 is drawn 0.535u/24u.

Trunks in the first live column
-------------------------------

With the short end columns the first live column moved 22 um to the left, over the 17 bus trunks at 13.65 to 24.85 um. The drain line of n2_6 met a trunk's Metal3 landing, so LVS found n2_6 on vss, and the first vss line broke M3.b beside another landing (``signoff run signoff/eista_dac.toml --only drc,lvs``). The array now starts at 22.6 um, so both stay right of the trunks, and the width is set by the peripheral row in any case.

Unit length kept at 24 um
-------------------------

A 12 um unit would halve the array's width, but with each unit a device of its own (as the extraction gives it) 10 samples on the schematic reached 0.574 LSB, and two of them missed the 0.5 LSB row (``signoff sim`` with every sink expanded into 0.5u/12u units, not kept). Halving the length halves the gate area, which raises the threshold term by a factor of 1.4.

Buffer sink and the generator's finger width
--------------------------------------------

MB drawn as one 15.5u/12u finger made the peripheral row 17.7 um tall, twice any other device. It is now four fingers. The kit's generator takes w per finger, so the first try gave W = 62 um in LVS, and it labels every strip but the last, so the fifth strip was first left unconnected. The script now adds the last strip itself.

Writing a record from the control block
---------------------------------------

Vectors created after an analysis belong to that analysis's plot, and ``wrdata`` writes every vector against the scale of the current plot. The bench therefore creates its vectors before the first ``op``, fills them by index, and writes them from the constants plot with the code vector as its scale.

Drawing the reference
---------------------

The reference is drawn by ``layout/eista_ref.tcl``. The diode M1 and the K-fold device M2 are 15 unit fingers of 1.25u/1.15u in one row, M1 taking units 3, 8 and 13 of the 15, so that both devices centre on the row, with a dummy at each end. The NMOS cascodes, the PMOS mirror and the PMOS cascodes each stand in a common-centroid row with dummies (1 2 2 1 and 1 2 3 3 2 1). RN and RP are each four series sections of 1u x 28.75u, interleaved about RS (1u x 30u) in one column of equal-width rppd bars with a dummy bar at each end. Every device has its own guard ring, and each row's terminals reach Metal3 tracks above and below it, joined by Metal4 trunks.

The first draft brought the resistors' upper heads into the lower channel of the mirror row above them. The mirror's drain and source stubs come down into that channel, so a stub from either side could land on the same x, and DRC found one such pair 0.2 um apart (M2.b). The resistor column now has a channel of its own between the rows beside it and the mirror row. Bars 0.6 um apart then left the EXTBlock marks that ``layout/resistor_marks.py`` grows 0.2 um past each body only 0.2 um apart (EXTB.b, 0.31 um), so the bars are 0.75 um apart. A track or trunk that carried a single via was below the minimum area of Metal3 and Metal4 (M3.d, M4.d), so every track is at least 0.8 um long.

The extracted reference holds iout within 0.45% from 3.0 to 3.6 V at the five corners, against 0.46% on the schematic (``make reference``), and gives 9.97 uA at typ (``signoff run signoff/eista_ref.toml``, row ``ref_supply``):

=========  ========  ===========
Corner     iout, uA  Change, %
=========  ========  ===========
typ        9.97      0.23
slow_cold  5.92      0.45
slow_hot   10.90     0.18
fast_cold  8.80      0.33
fast_hot   16.02     0.14
=========  ========  ===========

Drawing the buffer
------------------

The buffer is drawn by ``layout/eista_buffer.tcl`` as one row: the follower (eight fingers of 10u/0.5u) in a well of its own tied to out, the current source beside its mirror in one vdd ring, then the two holds. Strips reach Metal3 tracks below the row, and gates reach tracks above it. Three slips were met on the way. The Metal4 of the bottom pins was drawn from 0.5 um past the track, away from the via, so four pins were left open and LVS found the devices on unnamed nets. The two holds first shared a ring side, but their cells differ in height, so the ring contacts of the two cells overlapped into bars that CntB.a1, CntB.b and CntB.h1 refused. They now sit 1 um apart. The input hold's drain runs up past its own gate pad to the in track, and at 0.2 um from the pad it broke M2.b, so an end strip that runs past the gate is moved 50 nm outward. The extracted buffer gives 27.0 to 36.2 MHz into 2 pF at the five corners (``signoff run signoff/eista_buffer.toml``).

Drawing the macro
-----------------

``layout/eista.tcl`` places the five leaves from their own build folders and reads each leaf's outline and pins from its saved cell, so a leaf can change size without the script being edited. Vertical wires run on Metal4 and horizontal ones on Metal5, and a core pin leaves on TopMetal1, so two nets never cross on one layer. Node b's wire to the buffer is labelled, so that the macro's testbench can probe it in the extraction.

The first macro shorted pd to ib2, which LVS found. The DAC's pd line crosses the east channel to its track at 96.8 um, and the junction of the core's ib2 stub with its track has a Metal5 pad from 94.6 to 96.3 um, which the line touched. The script now lifts the DAC until every one of its lines clears every such pad by M5.b. Once the tracks were packed at 2 um, the lowest line of the channel above the DAC passed over the core's vss junction at 128.5 um and shorted vdd to vss, so that channel now also starts clear of the core's junctions. Both shorts passed DRC, because the two nets' shapes merge into one legal polygon.


Model f0 read at the pole, not at the crossing
----------------------------------------------

The model's f0 was the pole frequency 1/(2 pi sqrt(a2)) of its denominator, while every bench takes f0 as the -90 degree crossing of node b against the source, which also holds the phase of both followers. The two quantities agreed within 0.04% at typ only because the follower delays, which the crossing includes, happen to offset what the model misses. The model now reads f0 as the -90 degree crossing of its own v_b / v_in, follower delays included, and Q as the gain there over the gain at 10 kHz, exactly as the benches read the filter. At code 64 it reads 964.9 kHz against 972.1 kHz from the filter at typ (-0.74%), and the pole, 971.7 kHz, is printed beside it as ``f0_pole_hz`` (``signoff sim signoff/eista.toml model --corner typ``). The follower delays fitted with the X port open (0.82 ns each) move the model's crossing 0.7% below its pole, in line with w^2 = 1 / (a2 + a1 tau), and the filter's crossing shows less of that shift. Where the rest of the phase comes from was not found, so the error is left as it is, within the 2% of row model_f0 at every corner.

Reference mode fed the 10 Mohm pull-up too
------------------------------------------

The model's reference mode first fed the DAC in the block simulations with the reference's current and kept the 10 Mohm from vdd to the DAC's input that stands for the benches' pin drive. That resistor adds about 0.24 uA (2.4%) to the DAC's input, so the model read 1.03% high at -40 C where it reads 0.46% low with the iref pin (``signoff sim benches/datasheet/eista_datasheet.toml model_drift --corner typ --at refsel=0,1 --at temp=-40``). With refsel high the filter's iref pin is shut off from the DAC, so the block simulations now feed the DAC with the reference's current alone, and at -40 C the model reads 0.46% low with the iref pin and 0.74% low with the reference (``make drift``).

Absolute tolerance of pytest.approx
-----------------------------------

pytest.approx also passes any value within 1e-12 of the expected one, whatever relative tolerance is given. A test of the capacitance on node a therefore passed with the 200 fF of wiring left out (10.0 against 10.2 pF), and the spice-number and extracted-wiring tests could not fail either. Every comparison of capacitances and delays now sets abs=0. The slips of ``tests/mutations.py`` found it.

Filter runs over every code outlasted their time
------------------------------------------------

``make model-codes`` first ran the filter's AC at all 242 used codes in one ngspice run, and at slow_cold with refsel high that run passed the 30 minutes its bench allows while other records ran beside it. The model bench now simulates the blocks and the filter in runs of at most 32 codes, each with its own limit, and a test checks that every code is run exactly once and the noise once at the end.

Input rating on the extracted leaves
------------------------------------

With every leaf extracted, THD at 0.5 V peak and slow_cold reads -39.86 dBc against -41.33 dBc with the schematic DAC, reference, divider and buffer (``make thd-amplitude``), so 0.5 V no longer holds the -40 dBc limit there. The input stays rated at 0.4 V peak, where the worst corner keeps 7.9 dB.

Behavioural view's card read in the run's own mode
--------------------------------------------------

The view's bench first took the card's levels from the operating point of the run itself. With refsel high the iref pin is left undriven, so the card took its iref current from the pin's idle level and the view's f0 did not follow the reference's current: 945 kHz at out against 940 kHz from the filter at typ, and 1.27% off at slow_cold (``signoff sim signoff/eista.toml view --at refsel=1``). The card's levels are now always taken with refsel low, the run's mode sets only the AC of the view and of the filter, and row ``view_f0_reference`` judges refsel high.

Reference record on the extraction
----------------------------------

Once the datasheet configuration drew the reference, ``make reference`` failed at every corner, because its bench reads the start-up devices' currents by instance name and the extraction renumbers them. The target now runs the reference's schematic with ``--schematic`` and says so in the record's first line.
