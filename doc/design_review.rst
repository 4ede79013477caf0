Design review
=============

The first review of the plan (*mfab cell library and sizing loop*) is recorded in *Design review of the plan*, which states that it was made before any design work against the requirements (*Requirements of the FPGA platform group*) and the plan alone, and that each finding came with a failing case whose fix was taken into the plan. We restate its rows below in our own words and add the test or run of this project that covers each. Where the test or run that covers a row is not built yet, the row names the planned step from the plan's build order (section 10) and says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Constraint tables on 5 by 5 grids, each point bisected from a 250 ps bracket, take about 2,000 transients a corner for mfab_mmff_1 and 4,000 to 8,800 for the library. At the 0.5 to 1.2 s measured for a kit flip-flop transient that is 37 to 81 minutes on two cores, against 15 minutes for the step.
     - blocking
     - Constraints on 3 by 3 grids. Each bisection starts from its neighbouring point with a 20 ps bracket and runs inside one ngspice process. The ff corner stays outside CI until the budget has room for it (plan, sections 5 and 9).
     - CI's time for each cell and corner, within 12 minutes on two cores. .ci/run prints the times. The characteriser writes no constraint tables yet, so the budget is not tested until mfab_mmff_1 (build order step 4).
   * - The loop check re-ran every point of the loop's report. An evaluation costs about 100 CPU seconds, a pattern search polls 12 to 14 points an iteration, and signoff runs a fault's command twice, so the check alone runs past 60 minutes.
     - blocking
     - The report holds the best point and at most two frontier points, the full trace stays in build/, and the fault runs the patched loop for two evaluations (plan, section 6).
     - CI's time for the loop check, and the loop fault inside ``signoff run``. Planned with the sizing loop (build order step 7), not built yet.
   * - ``tapcell -distance 36`` puts the first tap 36 or 72 um into a row. A block 20 to 37 um wide gets no tap, and active in the first 16 um of a row lies more than 20 um from a tie (LU.a, LU.b).
     - blocking
     - mfab_tap is both tap and end cap with ``-distance 18``, so every row starts and ends with a tap (plan, section 7).
     - Signoff's routed check on mfab_chain, whose KLayout runs include LU.a and LU.b and find no violation, and check/row_ends.tcl, which ``make block`` runs on every block and which fails a row that does not start and end with mfab_tap (tests/row_ends.test, with an end tap one site short of the row end). Both run in CI.
   * - A Via1 pad on Metal1 track 1 reaches y = 0.315, 0.165 from the 0.30 rail where M1.b asks for 0.18, and track 7 mirrors it. A pin that lands only there cannot be routed.
     - serious
     - Pins land on tracks 2 to 6 only, and our own LEF check fails a pin with no such landing (plan, section 1).
     - The pin landing test (tests/pin_landing.test), with pins that land only on track 1 or only on track 7, run on every built LEF in CI. Signoff's routed check on mfab_chain, where OpenROAD reaches 128 inverter pins through Via1 and the kit's deck finds no M1.b or other violation.
   * - PMOS active 0.105 from a side edge with pSD extended 0.07 past it is enclosed by 0.175, where pSD.c asks for 0.18. It fails beside a tap, at a row end and in signoff's DRC of each cell between taps.
     - blocking
     - pSD extends 0.08 past the side edges (plan, section 1).
     - Signoff's drc of every cell between taps and its abutment check, both passing in ``signoff run`` for mfab_inv_1, mfab_tap and mfab_fill_1, and its routed check on mfab_chain, whose rows end in taps.
   * - An NWell tie under the VDD rail falls under the flipped row's pSD band, so it is P+ in the NWell and the well is left untied. A substrate tie centred on VSS brings its pSD 0.12 from the flipped row's NMOS, where pSD.d asks for 0.18.
     - serious
     - The NWell tie sits inside the tap's own NWell region (y = 1.80 to 2.60 as drawn), strapped to VDD, with the tap's pSD band cut 0.03 around it. The substrate tie's pSD first stayed above y = -0.12 and 0.075 inside the side edges (plan, section 1), which the row below moves.
     - Signoff's abutment check in ``signoff run``, which places mfab_tap beside itself and mirrored, passes. Signoff's routed check on mfab_chain, four rows flipped in turn with 14 taps, passes DRC (LU.a and LU.b included) and LVS.
   * - N2 and N4 discharge ``pulse_n`` into MA and MB. Driven by a latch-sized source instead of an ideal one, the falling-edge pulse depth at ss rose from 0.34 to 0.58 of VDD, so the falling edge stops capturing in a block while every bench passes.
     - serious
     - Every mfab_mmff_1 bench and the loop drive MA and MB from the extracted mfab_cfglat_1 output through 10 fF (mfab_inv_1 until the latch exists), the generator is sized against that drive, and the mode pins are buffered inside the cell if the margin is not there (plan, section 3).
     - Spec rows ``mmff_capture_*`` and ``mmff_pulse_*`` at tt and ss with mfab_inv_1 driving MA and MB through 10 fF, in ``signoff run``. mfab_mmff_1 is 28 sites wide. At ss the pulse depth is 0.101 of VDD on the rising edge and 0.114 on the falling edge with that drive, and the same to 0.0001 of VDD with MA and MB on ideal sources, because the mode pins are buffered (``signoff sim signoff/mfab.toml mmff_pulse --corner ss``, 2026-12-20). The latch drive follows with mfab_cfglat_1 (build order step 5).
   * - A routing mux that makes its select complements inside needs 10 NMOS in at least 5 diffusion strips, 7.65 um or 16 sites, over the 14 sites first planned. The flip-flop needs 22 sites, over its first aim of 20.
     - serious
     - The locked limits are 28 sites for mfab_mmff_1, 14 for mfab_cfglat_1 and 18 for mfab_rmux4_1, each below its kit counterpart, with aims of 22, 8 and 16 (plan, section 2).
     - Signoff's area figure of each cell against the locked goals. mfab_mmff_1 measures 45.158 um2 (28 sites), at its limit of 45.1584. mfab_cfglat_1 and mfab_rmux4_1 are planned (build order step 5), not built yet.
   * - OpenSTA's ``report_clock_min_period`` skips paths between opposite clock edges (0.06 ns on a two-flop statetable case whose slack reaches zero only at 0.12 ns) and times a latch behind a pulse generator as open for half the period.
     - serious
     - The block period is found by bisection on ``report_worst_slack -max``, once per mode with ``set_case_analysis``, and each pulse generator output is a generated clock with the simulated pulse width (plan, section 7).
     - tests/sta.test runs block/sta.tcl on a two-flop netlist of statetable flip-flops on opposite clock edges (tests/cases/sta), whose period of 0.12 ns is worked out by hand, and on a case 2 ps past it. The pulse generator's generated clock comes with mfab_pgen_x4 (build order step 8), not built yet.
   * - If the loop check shares the loop's evaluation code, a patch that scores the pre-layout netlist moves both sides together and is not caught.
     - serious
     - The check rebuilds each point through xschem, the layout script, ``signoff extract`` and the benches, with no evaluation code in common with the loop (plan, section 6).
     - The loop fault. Planned with the sizing loop (build order step 7), not built yet.
   * - A wire-AND cut patched into the schematic alone is caught by LVS and not by the named spec rows, because the layout still holds the node.
     - minor
     - The patch cuts the node in both the schematic and the layout script, as two named fault entries (plan, section 8).
     - The fault entries ``wire_and_cut_capture`` (spec row ``mmff_capture_10``) and ``wire_and_cut_pulse`` (spec row ``mmff_pulse_fall``), whose patch cuts the node in the schematic and the layout script alike. Both are caught in ``signoff run``.

Found while drawing the first cells
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - The substrate tie's pSD as first planned, 0.075 inside the side edges, lies 0.15 from the same pSD of a tap placed beside it, and 0.30 from a tap mirrored about VSS, where pSD.b asks for 0.31. Signoff's abutment check failed on mfab_tap beside itself (28 pSD.b markers).
     - serious
     - The substrate tie's pSD keeps 0.16 from both side edges and from the VSS edge (y = 0.16 to 1.04), so two taps are 0.32 apart either way and a neighbour's NMOS is 0.265 away (pSD.d 0.18). The row template note gives the final numbers.
     - Signoff's abutment check in ``signoff run``, passing since the change.

Review of the template as drawn
-------------------------------

The moved substrate tie changed section 1 of the plan, so the template as drawn was reviewed once more against the requirements, the plan and the row template note. The reviewer placed every pair of template cells and a full-window test cell in every flip, with rows flipped across both rails and offset by 0 to 5 sites, and ran the kit's deck with its extra rules on them. It found nothing in the drawn cells. Its five findings are on the rules for later cells and on the block flow.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Three mfab_inv_1 abutted in a flipped row under a 0.20 Metal2 VDD strap over x = 12.24. The strap covers the only Metal2 landing column of the middle cell's A, and the Metal1 way out is blocked by the neighbour's Y and the cell's own source straps, so OpenROAD's detailed router shorts the net to VDD (one violation, two with a 0.80 strap).
     - serious
     - The block flow keeps Metal2 and Metal3 straps off the rows and puts its straps on Metal4 and above, with via stacks on the followpin rails. This changes the straps of plan section 7. The row template note says so.
     - Signoff's routed check on mfab_chain, whose only straps are on Metal4, passes DRC and LVS, and its detailed route ends with no violation.
   * - The side-edge rule held active and signal Metal1 only. A later cell with its poly pad 0.05 inside its edge, beside a mirrored mfab_inv_1 (pad 0.09 inside), leaves 0.14 against Gat.b (0.18). A VSS strap drawn to the edge beside a mirrored Y pin leaves 0.13 against M1.b.
     - minor
     - GatPoly and every Metal1 but the rails keep 0.09 from the side edges. The template files and note carry it. mfab_inv_1 and mfab_tap already meet it.
     - Signoff's abutment check of every later cell.
   * - A contact at the outer edge of an active window (y = 0.37 above the 0.30 window bottom) with its 0.05 Metal1 end enclosure brings Metal1 to y = 0.32, 0.17 from the VSS rail against M1.b. The PMOS top edge at 3.06 mirrors it.
     - minor
     - The windows are 0.31 to 1.05 and 1.67 to 3.05 (widest fingers 0.74 and 1.38).
     - Signoff's drc and abutment checks of every later cell. The mfab_inv_1 layout script refuses a device wider than its window.
   * - A row cut by a blockage whose two end taps stand exactly 2 sites apart leaves 0.48 between their NWell overhangs against NW.b (0.62).
     - minor
     - None in the cells. The block flow fills every gap with mfab_fill_1, and mfab_creg4 has no cut row. The row template note states the limit.
     - Signoff's routed check on every block.
   * - The reason given for the NMOS window's bottom edge named a tap's pSD at y = 0.12, which the moved substrate tie no longer has.
     - minor
     - The reason is now the clearance of a contact's Metal1 to the VSS rail.
     - None needed.

Second review
-------------

A second review found three more cases. They are entered here with their suggested fixes, none of which is built yet. The severities are our own rating.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - MA and MB carry the pulse discharge current. One configuration latch that drives MA of four flip-flops can stop them capturing, while every row that simulates a single cell passes.
     - serious
     - Buffer MA and MB inside mfab_mmff_1 and mfab_pgen_x4 from the start, not only when the margin runs out. mfab_mmff_1 has them (a minimum inverter and a sink stage with a 0.72 um NMOS per pin). mfab_pgen_x4 is not built yet.
     - The bench mmff_pulse, whose depths with mfab_inv_1 driving the mode pins and with ideal sources agree to 0.0001 of VDD at tt and ss. The bench mmff_shared_mode, where one mfab_inv_1 drives MA and another MB of four extracted cells through 10 fF each, at ss. The block of central cells (build order step 6) is not built yet.
   * - Setup found by pass or fail bisection, with CLK-to-Q measured for early data, gives a toggle rate that the flip-flop cannot reach, because CLK-to-Q grows as data arrives near the bisected limit.
     - serious
     - Setup of mfab_mmff_1 is the latest data change that leaves Q at its new value with its last crossing within 5% of the CLK-to-Q delay with early data, with the simulated sign, by the one definition of the review of the changed plan below. char/sequential.tcl measures it and the Liberty carries negative setups.
     - tests/constraints.test, which runs our own constraint test and a 1 ps sweep at one setup point.
   * - mfab_pgen_x4 is never simulated driving its four mfab_plat_1 latches over routed P and PB wires.
     - serious
     - A bench with the extracted mfab_pgen_x4 driving four extracted mfab_plat_1 through the block's P and PB parasitics, in all four modes, measuring pulse depth at tt and ss. The pulse width in the block's STA is taken from this bench. Not built yet.
     - That bench, planned with the rest of the core and mfab_creg4 (build order step 8), not built yet.

Review of the changed plan
--------------------------

*Design review of the plan*, section Review of the changed plan, records one reviewer's round on plan sections 1, 2, 3, 5, 7 and 9 after the first landing. We restate its four rows with what covers each in this project.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - The setup criterion was written three ways. Built on captured value alone, the mmff setup at ss lands near -100 ps with Q 40 ps late, signoff does not simulate constraints under a statetable, and a test with the same criterion agrees. A push-out measured on Q's first crossing lets a hold-time change overwrite the bit unseen.
     - serious
     - One definition: Q ends within 10% of its rail, a Q that should stand still strays less than half the swing, and Q's last 50% crossing comes within 5% of the CLK-to-Q delay with the data far away. char/sequential.tcl measures setup and hold by it, and our constraint test (char/constraint_test.tcl) checks it independently.
     - tests/constraints.test: the cell works at each table's middle value plus 2 ps and is disturbed 30% short of it at tt and ss, and one setup point agrees with a 1 ps sweep of data times. The fault ``setup_sign`` in ``signoff run``.
   * - 15 NMOS in 6 strips is 23 sites, not 22, and the mode buffers with a two-finger sink add six NMOS gates, 29 sites against the locked 28.
     - serious
     - mfab_mmff_1 is drawn at 28 sites with one-finger 0.72 um sinks, whose pulse depth at ss is 0.101 and 0.114 of VDD, and the series pairs at the uncontacted pitch. No rival NOR2 variant was needed.
     - Signoff's area goal for mfab_mmff_1 (45.158 um2, at the limit) and the rows ``mmff_pulse_rise`` and ``mmff_pulse_fall`` at ss.
   * - Neighbouring constraint points differ by 55 to 206 ps, so a fixed 20 ps bracket needs about 14 runs a point and the characterisation crosses its budget.
     - serious
     - Each point steps out from a seed, doubling its step, then bisects to 1 ps. The middle point of a table starts at the edge and the other eight from its result. Constraints are measured in the mode that enables one edge alone, and CLK-to-Q of every mode runs in one deck per grid point. The characterisation note gives the run counts and times.
     - The transient count and time that CI prints for mfab_mmff_1 at each corner.
   * - P and PB are limited by slew only, so a shared generator on a long wire passes STA where no latch captures.
     - serious
     - For mfab_pgen_x4, whose P and PB leave the cell: max_capacitance from a load sweep at ss against the farthest latch, min_pulse_width on mfab_plat_1 P and mfab_cfglat_1 G, and a load check in the block STA. mfab_mmff_1 keeps its pulse inside, and its Q takes its max_capacitance from a load search at ss against the library's max_transition.
     - Planned with mfab_pgen_x4 and mfab_plat_1 (build order step 8), not built yet.

Found while drawing mfab_mmff_1
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - With Metal1 alone, a wire can pass a node that joins NMOS to PMOS only under or over the devices. In the column orders worked through by hand for 28 sites, five nets (CLK, three clock phases and a mode net) pass the mode buffer of MA side by side, and the Metal1 straps of the nodes there leave no way through.
     - serious
     - mfab_mmff_1 joins a node's NMOS and PMOS contacts through a vertical Metal2 jumper wherever another wire crosses it, and its LEF carries the Metal2 as OBS. Pins stay Metal1 with a landing on tracks 3 or 4. The cell note describes the wiring.
     - Signoff's lef, drc, lvs and abutment checks of mfab_mmff_1, the pin landing test, and the routed check on mfab_reg, which routes six of the cells.
   * - The first routed block of mfab_mmff_1 failed M2.b three times: pdngen drops a via stack on each Metal1 rail crossing a Metal4 strap, and its Metal2 pad came 0.17 um from the end of a jumper in the cell. pdngen does not look at cell obstructions, and the detailed route reported no violation.
     - serious
     - Each jumper end takes its Metal2 enclosure of Via1 sideways, so the end stops 0.10 um past the via and keeps 0.21 um from a rail via stack's pad.
     - Signoff's routed check on mfab_reg, passing since the change.
   * - A cell with a flip-flop in its netlist cannot be timed until it has Liberty, so the inverter chain and the flip-flops cannot share one timed block in this step, and the delay test reads only a pure inverter chain.
     - minor
     - Two blocks: mfab_chain stays the timed inverter chain, and mfab_reg, six mfab_mmff_1 with their mode inverters, taps and fill, is the block that signoff's routed check judges, as it uses every row cell. Its timing is a pending row until the cell has Liberty.
     - ``make block`` builds both, the row end check runs on both, and ``signoff run`` judges mfab_reg.
   * - At ss the pulse at P is about 0.45 ns wide, so data changing 0.5 ns after an edge is caught by the tail of the pulse, and a first mode bench with edges 1 ns apart failed every mode at ss while passing at tt.
     - serious
     - The mode bench spaces edges 2 ns apart, as it checks the modes and not the toggle rate. The pulse width and the hold time it implies are for the sequential characterisation. How a Q wired straight to the next D fares is the review round below.
     - mmff_modes at tt and ss in ``signoff run``. The hold time itself is the review round below.
   * - The pulse bench first took the lowest ``pulse_n`` after each edge as its depth. With the falling half cut, ``pulse_n`` has no pull-up while CLK is high and stays low, and the bench read that as a deep pulse, so the ``wire_and_cut_pulse`` fault was missed.
     - serious
     - An edge counts as a pulse only when ``pulse_n`` is above 90% of VDD 0.1 ns before it, else its depth is 1. The worst edge starts from -1, so a negative undershoot is reported as it is.
     - The fault ``wire_and_cut_pulse``, caught in ``signoff run``.

Review of the mfab_mmff_1 changes
---------------------------------

Metal2 inside a cell, mfab_reg as the routed block, the mode bench's edge spacing and the buffered mode pins changed the plan, so one reviewer read the specification, the plan and the changed work and ran the extracted cell in ngspice at tt, ss and ff (ff outside the project's corners), the flow on a block of its own, and signoff's routed check on a copy. It reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - The cell holds its data longer than its own CLK-to-Q delay at every corner, so a Q wired straight to the next D races through. At ss the latest captured change is 540 ps after a rising edge against a CLK-to-Q of 498 ps, and 700 ps after a falling edge against 718 ps. mfab_reg, simulated with its SPEF capacitances, shifts by two stages on one edge in every mode at tt, ss and ff, and works with two mfab_inv_1 between stages.
     - blocking
     - The cell's hold time goes into its Liberty by our own characterisation, the block's STA fails on negative hold slack, and a path from one mfab_mmff_1 to another needs delay between them, as mfab_reg gets when it is timed. A delay on the cell's D input would move the fix into the cell at the cost of sites past the locked 28, and shortening the pulse lost the falling-edge capture at ss in the reviewer's run, so neither is done in this step.
     - tests/sta.test (hold cases just past and short of zero slack, in both orders of two modes), and the timing of mfab_reg in ``make block`` once the cell has Liberty.
   * - Nothing planned would find the first case: block/sta.tcl bisected only on setup slack, signoff's routed check does not time the block, signoff does not simulate constraints under a statetable, and the mode bench changes D 0.9 to 1.1 ns after each edge, past the ss hold.
     - serious
     - block/sta.tcl checks ``worst_slack -min`` in every mode at the found period, prints the worst hold path and fails on a negative slack. A path with no hold requirement, such as mfab_chain's port-to-port chain, counts as met, and an infinite hold slack where setup paths exist fails.
     - tests/sta.test.
   * - CLK at (2.16, 1.26) and MB at (7.44, 1.26) pass the landing check, but a router's Metal2 pad there would come 0.135 and 0.195 um from the cell's own Metal2, against M2.b (0.21). In mfab_reg OpenROAD landed CLK at x = 2.64 and MB off the track grid with short jogs.
     - minor
     - The landing check counts a landing only where a 0.20 um Metal2 wire along its track keeps M2.b from every Metal2 of the cell that is not the pin's own. CLK moves to (2.64, 1.26), and the jumper of mb_n steps 0.02 um right to clear MB's landing. OpenROAD then lands every CLK and MB of mfab_reg on these tracks with no jog.
     - tests/pin_landing.test, with landings 0.21 and 0.20 um from another net's Metal2, and the routed check on mfab_reg.
   * - The block note had no section on mfab_reg and still gave mfab_chain's routed check, which no longer runs.
     - minor
     - The block note describes mfab_reg and dates mfab_chain's routed result.
     - None needed.

Checked and found sound in this round: a block of 12 mfab_mmff_1 and 23 mfab_inv_1 with crossing nets routed with no violation and passed signoff's routed check on a copy, the jumper ends keep 0.215 um from pdngen's rail vias, one mfab_inv_1 driving MA or MB of six cells left every mode capturing at tt, ss and ff, the mode bench's expected sequences tell the modes apart, and the fault entries are caught.

Review of the configuration latch and routing mux
-------------------------------------------------

mfab_cfglat_1 and mfab_rmux4_1 added a latch characteriser, select arcs that move two pins, the ``cfg_hold`` bench, latch-driven mode pins in every mfab_mmff_1 bench and a mux path in mfab_reg, so one reviewer read the specification, the plan and the changed work, characterised the extracted latch at tt and ss and the mux at tt on a copy, ran probe decks in ngspice and OpenSTA on mfab_reg's netlist. It reported four faults and a stale list. The first three rows below came up while the work was built.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - With QN taken from the forward inverter inside the storage loop (the first drawing, 12 devices in 9 sites), Q is buffered from QN, so a load on QN slows Q and Liberty, which indexes each arc by its own load, cannot hold both.
     - serious
     - QN gets an inverter of its own from the storage node, and Q one from the forward inverter's output. The cell is 14 devices in 11 sites, under the locked 14. A tt run of the extracted cell with 50 fF on QN, made while drawing it and not kept, left Q's delays at 146 and 161 ps.
     - Signoff's arcs check of both outputs, and each arc deck, which loads one output and leaves the other open.
   * - A hold run whose Q crosses half way and comes back passed, because the glitch limit is read only after Q's last crossing towards its end level.
     - serious
     - A run in which the outputs must stand still fails on any half-way crossing after G falls.
     - tests/latch.test (a dip to 0.54 V fails, to 0.66 V passes).
   * - mfab_reg's routed netlist leaves the latches' QN pins open, OpenRCX writes no net for them, and block/sta.tcl failed on the unannotated drivers.
     - minor
     - An output pin with no net may stay unannotated, as a port that reaches no cell already could. A pin on a net that the SPEF leaves out still fails.
     - tests/sta.test (an open output passes with the hand period, the same pin on a net fails).
   * - Latch hold times were 10 to 31 ps optimistic. The search judged Q alone with QN open, and QN, straight off the storage node, flips at the hold edge while Q, two stages on, looks still. At ss with D falling 88.1 ps before G, QN stayed above half for 0.49 ns. Signoff's arcs check failed the hold at the D 200 ps, G 20 ps point at both corners.
     - serious
     - Both outputs are judged in every constraint and pulse width run, and both are left open, the lightest load, where a glitch is largest. With 4 fF on each, signoff's arcs check, whose decks load each output with 1 fF, still found QN moving by 58 to 62% of its swing 5% past the hold.
     - tests/latch.test (a QN glitch fails while Q stands, a QN stray short of half way passes, a setup with QN late fails), and signoff's arcs check of mfab_cfglat_1.
   * - The G-related fall_power row at 0.025 ns went negative at large loads (-0.032 pJ at 100 fF, tt). D fell exactly at the start of the next energy window, where the leakage baseline is read, so 9.8 uA was taken for leakage over half a span.
     - serious
     - D falls a quarter span after G, well inside the quiet time, and the characteriser refuses a negative internal energy.
     - tests/latch.test (energy by hand from a supply and a load triangle, and a negative energy that fails).
   * - Characterisation on two cores comes to about 44 minutes with the mux and the latch, against the plan's 16. The mux's select arcs take six moves at 49 points, and the load search repeated all 28 moves at every step.
     - serious
     - The load search runs only on the move whose slew is the greatest at the grid's top slew and load, as the output stage sets the slew there, which saves 378 runs a corner. The select arcs keep every move, because signoff takes the slowest side state. The line is still crossed, and CI's printed step times give the figure.
     - tests/char.test (the slowest move in both orders, and none at the top point), and CI's printed times.
   * - The block's STA set the selects with case analysis, so only the A0 route through the mux was timed and the routes from stage0, stage4 and the port were never checked.
     - minor
     - The selects stay free in every mode, so every route through the mux is timed at once.
     - ``make block``, whose report names the worst path of each mode.
   * - The pending list still held the met rows of cfg_hold, the two area goals, both cells and the mode drive, so a latch that flips would have ended SIGNOFF OPEN. The block note and the README described the old mfab_reg.
     - minor
     - The rows are gone, and the notes describe the new block.
     - ``signoff run``, which fails a pending row under which nothing fails.

Checked and found sound in this round: the extracted latch against its CDL, ``cfg_hold`` at tt and ss (no flip, the stored node moves by 0.2% and 0.3% of the supply), the mfab_mmff_1 benches with latch-driven mode pins at ss, the latch's setup with QN loaded, the wider of the two pulse width cases, D to Q and A0 to Y against independent decks, holding unread data inputs low (A0 to Y identical with A1 to A3 high or low at ss), the mux path's hold in mfab_reg, case analysis on latch outputs, and the Verilog models.

Review of the characterisation speed-up
---------------------------------------

The plan's third round asked for characterisation within 20 minutes of processor time for the six cells at both corners (rows 19 and 31 of *Design review of the plan*), so the characterisers moved to shared ngspice processes, runs that start from a set storage level, a secant search and mode 00 constraints. The rows below are that work's own findings and the plan's two rows as built.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - One ngspice process a grid point, side state or constraint step made 887, 1,415 and 563 processes a corner for mfab_mmff_1, mfab_rmux4_1 and mfab_cfglat_1, each reading the kit's models for about 0.25 s, and roughly 80 minutes of processor time for both corners.
     - blocking
     - Runs share a fixture deck and set its sources and loads with ``alter``, so a table takes a few processes. The combinational runs take a fiftieth of the ramp or a tenth of the load's time constant as their largest step. The flip-flop's runs start from a set storage level, which saves two clock edges a run, and its constraint search takes a secant step on the CLK-to-Q margin. CI on two cores now ends in 28 minutes, but the characterisation takes 30 minutes of processor time against 20, a pending row.
     - CI's printed processes, transients and processor time for every cell and corner, and tests/char.test and tests/sequential.test for the batches, the probe and the steps.
   * - Setup and hold of mfab_mmff_1 were measured in the single-edge modes only. Mode 00 samples later on the falling edge, so its hold at the fastest data slew came out up to 11.0 ps longer than the committed table at tt and 16.8 ps at ss.
     - serious
     - Every constraint run holds a flip-flop in the single-edge mode and one in mode 00 on the same CLK and D, and passes only when both do, so each entry is the worse of the two. Our constraint test checks its points in both modes.
     - The Liberty comparison in the characterisation note, and tests/constraints.test (mode-00-short-hold).
   * - The flip-flop's clock-to-Q energy window ran to 0.95 of a span after the capture edge, while the next clock edge of the deck began half a ramp before the span's end. At slow clock slews the window took part of that edge, and its current at the window's end was taken as leakage for half the span, so the committed CLK fall_power at 0.6 ns and 60 fF was 0.022 pJ against 0.041 pJ without the edge (tt).
     - serious
     - Each window ends half a ramp before the next clock edge starts, and the span grows by a ramp so that Q still settles.
     - The Liberty comparison in the characterisation note, which lists every energy entry that moved past 2% with this cause.
   * - A reviewer's synthetic setup search, its margin rising steeply on the pass side and over 300 ps on the fail side from a seed 0.5 ns off, ran out of its 16 bracket steps, where bisection needed nine. A secant run that lands short shrinks the bracket by less than half.
     - minor
     - A bracket may take twice its count of halvings plus two, and bisection takes over where three runs did not halve it.
     - tests/sequential.test (search-steep, search-budget, probe-slow, probe-halved).
   * - The reviewer found mfab_inv_1's fall energy at 0.6 ns and 100 fF at ss 2.003% from the committed value after the largest step became a tenth of the load's time constant. The entry is -0.42 fJ, a difference of two small charges.
     - minor
     - None. Near-zero energies of a slow edge are listed with their cause in the Liberty comparison, and signoff compares energy within a factor of 1.35.
     - The Liberty comparison in the characterisation note.

The reviewer read the changed characterisers against the plan and ran its own decks at ss. It found sound, with runs: the storage node set by ``.ic`` and ``alterparam`` across ``reset`` and across runs of one deck, an ``.ic`` on a missing node stopping ngspice, every run setting every source of its fixture, identical results for one point in a deck of 3 and of 49 runs, every probe inside its bracket, every final bracket within 1 ps with a pass and a fail, the mode 00 timing, the energy window and all constraint and pulse width searches of both sequential cells at ss. It did not compare the flip-flop's clock energy or the tt corner before and after, or read the test files. The six time constants a window, the tolerance of 0.5 for the flip-flop's searches and the release of each search as soon as its seed is known came after that round and had no reviewer.

Second round of the characterisation speed-up
---------------------------------------------

The first round left the characterisation at 1,816 s of processor time against the plan's 1,200 s (the characterisation note, Budget). This round moved the runs into persistent ngspice workers, searched the flip-flop's constraints on one flip-flop in two stages, shared the reference runs and the mux's mirrored select moves, and ran the load search once. Two reviewers read it: the first the workers, the step rule and the staged search, the second the mirrored moves, the shared references and the load search. The rows below are their findings and this work's own.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Every round of a search and every probe of a load search was an ngspice process of its own, 123 to 160 a corner for mfab_mmff_1 and mfab_cfglat_1, each reading the kit's models for about 0.3 s of processor time.
     - serious
     - Persistent workers: one interactive ngspice a fixture and job reads its fixture once, and batches of runs go to its input, each ended by an echoed marker.
     - tests/char.test (workers-kept, workers-ended, workers-error, workers-closed, workers-no-ngspice), and the counts of processes that CI prints.
   * - Every constraint run of mfab_mmff_1 held two flip-flops, one in mode 00, so each transient cost two cells, and the references ran once for every search, 144 a corner.
     - serious
     - Each search runs on one flip-flop, first in the single-edge mode and then in mode 00 from the first bracket. References hold D from the start and are shared by edge, level taken, clock slew, mode and largest step.
     - tests/sequential.test (stage-*, reference-*, searches-shared, searches-staged), and the Liberty comparison in the characterisation note.
   * - Each select move of mfab_rmux4_1 and its partner's move are one transition seen from two pins, and each ran on its own, 28 runs a grid point.
     - serious
     - Mirrors share a run, read falling first for the second, 16 runs a grid point.
     - tests/char.test (plan-mirrors, plan-mirror-levels, point-fall-first, point-fall-first-wrong, point-input-direction), and the probe against runs of their own in the characterisation note.
   * - The load search for max_capacitance, which runs at ss, ran in the tt characterisation too.
     - minor
     - tt takes the figures from the cell's ss library (``-max-capacitance``), checked before any run for corner, supply, temperature, cell and range.
     - tests/char.test (given-*).
   * - A worker deck split ``set noaskquit`` into ``set`` and ``noaskquit``, so every variable was printed and the unknown command went unseen (first reviewer).
     - minor
     - The option is one line, and ``measure::check_log`` fails on a command that ngspice does not know.
     - tests/char.test (workers-settings, log-unknown-command).
   * - A worker keeps whatever the last run set, so a run that leaves a source, load or parameter unset would inherit an earlier batch's value (first reviewer, shown on a resistor and capacitor).
     - minor
     - A run that leaves a piecewise-linear source or load of its fixture, or a parameter that the fixture's first run set, unset is refused.
     - tests/char.test (settings-source, settings-load, settings-parameter).
   * - At 0.6 ns and 15 fF a fiftieth of the ramp equals a tenth of the time constant to the last bit, so the step rule's choice there hung on rounding (first reviewer).
     - minor
     - Both terms are compared as the deck writes them.
     - tests/char.test (step-tie, step-slow-edge, step-fast-edge).
   * - At clock slew 0.02 ns the reference runs of one key differed in their largest step with the data slew, so a shared reference depended on which search ran first (second reviewer).
     - serious
     - The largest step is part of the reference key, 32 reference runs a corner.
     - tests/sequential.test (reference-apart), and the rebuilt libraries.
   * - ``measure_point`` did not check the direction of the input, and read any first edge other than fall as rise (second reviewer).
     - minor
     - Both are refused.
     - tests/char.test (point-first-garbled, point-input-direction).
   * - A mirror's edges follow the other history: its first edge starts from the operating point and its second follows six output time constants later. A cell with an internal node slower than that would shift unseen (second reviewer).
     - minor
     - None for mfab_rmux4_1, whose entries moved by 0.14% at most. A new cell with partner moves repeats the probe against runs of its own.
     - The probe in the characterisation note.
   * - Clock runs of four flip-flops, each with one capture from the operating point, would have halved the clock runs, but raised every fall energy of mfab_mmff_1 by 4.7 to 17% against a capture that follows activity.
     - serious
     - Not taken: the clock runs keep their two captures. The rise energies still come from a capture at the operating point, as they did before this work; the cause of the difference was not traced.
     - The probe run of char/sequential.tcl at tt on 2026-12-21 named in the characterisation note.

Mutation draw of the characterisers
-----------------------------------

The issue *Review repairs: block flow knobs checked, two error paths under test, bench reasons in engineering terms* reports a random draw of eight mutants (seed 20261221) over the changed characterisers and two other files: one survivor and two mutants that only the build stopped. The draw was not repeated here; it is a score, not a gate. The row below gives its findings as the issue reports them, the fix and the tests that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - A placement density of 1.2 in block/mfab_chain.tcl passed every test and ``signoff run``, OpenROAD placed and routed the chain, and its STA period moved from 1.621 to 1.656 ns at tt. Negating the catch condition in ``latch::output_slew`` or in ``run_searches`` passed tests/latch.test and tests/sequential.test and was stopped only by ``make lib``.
     - serious
     - block/flow.tcl refuses, before any OpenROAD step, a density or utilisation outside (0, 1], an aspect ratio or margin that is not a number above 0, a row or site count that is not a whole number above 0, a missing setting and a setting it does not know, naming the block, the setting and its range (block/settings.tcl). Each error path has a test of its own.
     - tests/block_settings.test (blocks-legal, each limit, garbled and misspelt), tests/latch.test (output-slew, output-slew-ngspice-fails), tests/sequential.test (searches-shared, searches-ngspice-fails, searches-garbled-wave). The three mutants, applied to a copy on 2026-12-21, failed 11, 1 and 3 tests.

Review of the configuration clear and the routing slice
-------------------------------------------------------

The plan's sections 4 and 7 set a polarity for the configuration (S0 of every mux and MA and MB of every flip-flop from their latches' QN, S1 to S3 from Q), a clear of every latch in one G pulse before any clock runs, and a routing slice compared with the same function in the kit's cells. One reviewer read the changes and ran the bench with wrong polarities planted in copies of its deck, the flow with a template value set in a floorplan file, and the unit tests; the rows below are its findings and this work's own.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - With MA on its latch's Q the cleared flip-flop sat in mode 01 and the first cfg_clear still printed ff_holds = 1: its one flip-flop started at 0 from the operating point and every rising edge saw D low (reviewer).
     - blocking
     - Two flip-flops a copy, one set to store 0 and one 1 by ``.ic``, each with D at the other level at every edge and toggling between edges, so a capture on any edge moves Q.
     - tests/cfg_clear.test (as-written, ma-on-q, mb-on-q, s0-on-q, s1-on-qn), each a wrong polarity planted at ss in a copy of the deck.
   * - Under trapezoidal integration the mux's supply rang for microseconds after A0's pulse and read about 1 uA 1 us after the clear, over the 10 nA row, where gear integration and a 100 ns average both read 0.8 nA.
     - serious
     - The bench integrates with gear and says why.
     - ``signoff sim signoff/mfab.toml cfg_clear`` at tt and ss on 2026-12-21: 0.64 and 4.6 nA.
   * - A mux node left floating by a wrong select polarity drifts over 4 to 450 us, so 1 us after the clear the row cfg_clear_mux can miss it at tt.
     - serious
     - Our own row cfg_clear_a0: Y must follow A0 through a low pulse, which a floating node does not.
     - tests/cfg_clear.test (s0-on-q, s1-on-qn).
   * - ORFS added 50 port buffers, four repair buffers, seven more tie cells and timing-driven placement to the kit's slice, which our flow does not, so its cells grew by 25% over the netlist's and the comparison flattered ours (reviewer).
     - serious
     - ORFS runs with no port buffers, no tie fanout, no timing repair and placement neither timing nor routability driven; the table gives the netlist's cell area, the placed cells without fill, cells over core and whether the route is clean. repair_design and the clock tree stay, and are named.
     - ``make kit-block`` and block/compare_slice.tcl, with tests/compare_slice.test (kit-violations and the figures of each flow).
   * - A floorplan file could set ``template(...)`` itself, and the flow went on with the value silently dropped by the track script or, for the row height, skewing the core (reviewer).
     - minor
     - The flow compares the row template before and after the floorplan file and fails on any change.
     - tests/block_flow.test (template-set), tests/block_settings.test (template-value).
   * - A placement failure named the utilisation before taps only, about 7% below what the placer saw (reviewer).
     - minor
     - It names both, before taps and with them.
     - tests/block_flow.test (placement-failure).
   * - The densest utilisation at which our slice routes moves with the netlist and the flow's seeds: before the clock inverters it routed at 78% and failed at 74 and 76%, after them the reverse.
     - minor
     - None; doc/block.md gives every setting tried in each flow and which passed.
     - The runs named in doc/block.md.
   * - The two flows count utilisation differently, so runs at one setting differ in cells over core.
     - minor
     - The table sets the flows side by side by cells over core, measured from each run.
     - block/compare_slice.tcl.
   * - report_power stopped on our power tables' slew axis, and mfab_mmff_1 counted no energy for clock edges that leave Q alone.
     - serious
     - Power tables on input_transition_time, and CLK power in each state of MA, MB, D and Q.
     - tests/power.test.
   * - A clear behind sg13g2_buf_1 at min_pulse_width, hold at 1.32 V and 125 C, and capture under mismatch at ss and -40 C failed past the documents' claims.
     - minor
     - The documents state these limits.
     - None, documents only.
