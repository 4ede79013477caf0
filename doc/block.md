# Block flow

We place and route blocks of mfab cells with OpenROAD, driven by block/flow.tcl, so that every cell is judged in a real routed block by signoff's routed check. A block is a structural Verilog netlist (block/NAME.v) with a short floorplan file (block/NAME.tcl) that gives its rows, width in sites and placement density. The flow refuses, before any OpenROAD step, a floorplan setting that it does not know, one that is missing, and one outside its range as block/settings.tcl gives it: a density or utilisation in (0, 1], rows and sites as whole numbers above 0, an aspect ratio or margin above 0. `make block` builds every block into build/block/NAME/.

## Flow

| step | command | setting |
|---|---|---|
| floorplan | `initialize_floorplan` | core on whole sites and rows, from the floorplan file's rows and sites or from its utilisation and aspect ratio (cell area over utilisation, rounded up to whole rows and sites, before taps); 6 sites and 1 row of margin to the die edge, or the file's margin rounded up to whole sites and rows, so every cell pin lands on a track crossing |
| tracks | template/make_tracks.tcl | as in the row template note |
| I/O pins | `place_pins` | Metal3 horizontal, Metal2 vertical |
| taps | `tapcell -tapcell_master mfab_tap -endcap_master mfab_tap -distance 18` | a tap at both ends of every row, interior taps staggered between rows |
| supply | `pdngen` | Metal1 followpin rails 0.30 wide, Metal4 straps 0.84 wide and 0.84 apart at a 20.16 pitch, via stacks from Metal4 to the rails |
| placement | `global_placement -skip_io`, `detailed_placement` | density from the floorplan file |
| routing | `global_route -verbose`, `detailed_route -or_seed 1` | Metal2 to Metal5 for signals, the run fails on any remaining violation; block/overflow.tcl prints the global route's total overflow from the log and fails where the report is missing |
| fill | `filler_placement mfab_fill_1` | |
| parasitics | OpenRCX with the ORFS platform's rcx_patterns.rules | one model, used for both corners |

The flow prints each step's time and the core it built, with the utilisation before taps; a placement that fails names the utilisation and density it ran with. A block's views take the floorplan file's name, so one netlist can run at several settings; a floorplan file cannot set a value of the row template (tests/block_settings.test, tests/block_flow.test).

Straps stay off Metal2 and Metal3, because a strap over a small cell can cover the only Metal2 landing column of its pin (see the row template note). Magic writes the block GDS (block/merge.tcl) after `gds readonly true`, so the cell layers stay exactly as the layout scripts drew them. Magic reports a DEF it cannot read and carries on, so the Makefile fails the merge when its log holds an error.

Two own checks run on each block. check/row_ends.tcl fails a row that does not start and end with mfab_tap at the row's edges. block/sta.tcl times the block in OpenSTA at each corner and finds the minimum period by bisection on the worst setup slack, because `report_clock_min_period` ignores paths between opposite clock edges (*Design review*, section First review). At that period it also checks hold and fails on a negative hold slack, because mfab_mmff_1 holds its data longer than its own CLK-to-Q delay. It accepts modes as sets of `set_case_analysis` values and reports the worst period over them. A block without a clock port is timed against a virtual clock with zero port delays, so its period is the longest path from input to output.

## mfab_chain

The first block is a chain of 64 mfab_inv_1 from port `in` to port `out`, on four rows flipped in turn. It exercises end caps, interior taps, fill and flipped-row abutment, and it is wider than 40 um so that each row holds an interior tap.

| item | value |
|---|---|
| die | 54.72 x 20.16 um |
| core | 48.00 x 13.44 um (100 sites, 4 rows) |
| cells | 64 mfab_inv_1, 14 mfab_tap (8 end caps, 6 interior), 180 mfab_fill_1 |
| interior taps | rows 0 and 3 at x = 20.16 and 37.44, row 1 at 38.40, row 2 at 20.64 |
| widest gap between taps in a row | 34.56 um (row 1), so no active lies more than 18 um from a tie (LU.a and LU.b allow 20) |
| detailed route | 0 violations |
| longest path, tt | 1.620 ns |
| longest path, ss | 2.587 ns |

| same path in ngspice, tt | 1.671 ns (3.2% slower than the STA) |
| same path in ngspice, ss | 2.693 ns (4.1% slower than the STA) |

The figures come from `make block`, run on 2026-12-20 with the 7 by 7 Liberty. The ss path uses the same OpenRCX model as tt, because the platform's rules file holds one corner. Signoff's routed check judged mfab_chain until mfab_reg took its place, and it passed DRC (LU.a and LU.b included) and LVS then. No check of ours repeats it on mfab_chain since.

Signoff does not time the block, so tests/block_delay.test simulates the same chain once more in ngspice. It takes the extracted mfab_inv_1 netlist, loads each net with its total capacitance from the SPEF, drives a 10 ps ramp and compares the slower of the rising and falling in-to-out delays with the STA period at each corner. The two agree within the test's 10% bound, and the output is in phase with the input, as 64 stages require. The ngspice figures above are from that test, run on 2026-12-20.

## mfab_reg

mfab_reg is the block that signoff's routed check judges, because it uses every row cell. It is a chain of six mfab_mmff_1 from port `d` to port `q`, clocked from port `clk`. Their MA and MB come from two mfab_cfglat_1, and between stage2 and stage3 an mfab_rmux4_1 chooses stage2's Q (A0), the port `d` (A1), stage4's Q (A2) or stage0's Q (A3), with its one-hot selects from four more mfab_cfglat_1. All six latches are written from their own ports `cfg_ma`, `cfg_mb` and `cfg_s0` to `cfg_s3` while `cfg_write` is high. MA, MB and S0 take their latches' QN and S1 to S3 take Q, so a configuration cleared to all zeros selects A0 and sets mode 11 (the power-up convention of the latch's note); the other output of each latch is left open. The other stages have two mfab_inv_1 between Q and the next D, because the cell holds its data longer than its own CLK-to-Q delay, and the mux path, at 120 to 135 ps, is longer than the two inverters. It has four rows of 120 sites at a placement density of 0.7, and the same flow settings as mfab_chain.

block/sta.tcl times it in each capturing mode, set by case analysis on the latch outputs `ma` and `mb`, with a propagated clock on `clk`. The selects are left free, so every route through the mux is timed in each mode, and the configuration ports have no clock, so the latches start no timed path. The period is the shortest at which neither setup slack nor the pulse width slack of the clock pins is negative, and hold is then checked. An output pin left open, such as an unused QN, has no net in the SPEF and needs none.

| item | value |
|---|---|
| cells | 6 mfab_mmff_1, 6 mfab_cfglat_1, 1 mfab_rmux4_1, 8 mfab_inv_1, 17 mfab_tap (both ends of every row, check/row_ends.tcl) and fill |
| routed load of the mux output `d3` | 1.22 fF of wire in the SPEF, and the 1.94 fF D pin of stage3 |
| detailed route | 0 violations |
| signoff routed | DRC (including LU.a and LU.b) and LVS pass |

| mode (MA MB) | period, tt | hold slack, tt | period, ss | hold slack, ss |
|---|---|---|---|---|
| 00, both edges | 1.122 ns | 16 ps | 1.874 ns | 39 ps |
| 01, rising edge | 0.583 ns | 16 ps | 0.944 ns | 39 ps |
| 10, falling edge | 0.583 ns | 47 ps | 0.944 ns | 90 ps |

The slacks hold at tt and ss, and at 1.32 V and 125 C the two-inverter stage was seen to race in mode 01.

The figures come from the block STA of the CI run on a clean clone of commit 38854d4 pinned to two cores, on 2026-12-21, after MA, MB and S0 moved to their latches' QN and the block was placed and routed again. Against the CI of commit 145da74 the periods moved by 3 ps at most and the hold slacks fell by 14 ps at tt and 21 to 22 ps at ss; we did not trace how much of that comes from the new placement and how much from the rebuilt libraries. The falling edge's hold slack had fallen by 10 ps at tt and 16 ps at ss when the Liberty's setup and hold entries became the worse of mode 00 and the single-edge mode. In the single-edge modes the period is set by the minimum pulse width of CLK, 0.291 ns low at tt and 0.472 ns at ss, and not by a path. In mode 00 a half period carries a path from one edge to the other, and the worst one now runs from stage4 on a falling edge through the mux's A2 to stage3 on the next rising edge (0.49 ns CLK-to-Q and 0.17 ns through the mux at tt). In an earlier `make block` run the same day, with case analysis holding the selects on the A0 route, the period at tt was 1.066 ns. Without the two inverters between stages a Q wired straight to the next D races through mfab_mmff_1 at every corner (*Design review*, section Review of the mfab_mmff_1 changes), and the STA fails on the negative hold slack.

## Routing slice against the kit

mfab_slice is a routing slice as an eFPGA switch box uses it: 16 one-hot mfab_rmux4_1, each with four mfab_cfglat_1 written frame by frame (four shared data lines and one strobe a mux), the outputs of the first eight muxes feeding the second eight and eight mfab_mmff_1, whose outputs feed back into the muxes, one shared pair of mode latches, and two mfab_inv_1 on the flip-flops' clock. kit_slice is the same function in the kit's cells: sg13g2_mux4_1 with binary selects from two sg13g2_dlhq_1, sg13g2_dfrbp_1 never reset, sg13g2_inv_1 on the clock. block/write_slice.tcl writes both netlists. Ours runs through block/flow.tcl. The kit's runs through ORFS on its ihp-sg13g2 platform (`make kit-block`, outside CI, work folders under build/kit_block/) with our power plan of Metal1 rails and Metal4 straps, Metal2 to Metal5 for signals and a square core, and with the steps that our flow lacks turned off where ORFS allows it: no port buffers, no tie fanout, no timing repair, placement neither timing nor routability driven. ORFS still runs repair_design after placement and builds a clock tree, which added three clock buffers. `make slice` runs ours at each setting and signoff's routed check on the slice at 70%, which passed all 8 of its items (`signoff run signoff/mfab.toml --only routed -D routed=mfab_slice_70` on 2026-12-21).

The table comes from `tclsh block/compare_slice.tcl` on runs of 2026-12-21 with the settings that `make slice` and `make kit-block` hold, each flow pinned to three cores beside other jobs, so run times are rough. The two flows count utilisation differently, so the column of cells over core, the netlist's cell area over the core area, sets them side by side. Placed cells are ours with their taps and the kit's with what ORFS added, both without fill. Run time is the sum of our flow's steps and of ORFS's stages from synthesis to the report. Both routes ended with no violation.

| flow | utilisation set | core area (um2) | netlist cell area (um2) | cells over core | placed cells without fill (um2) | routed wire (um) | run time (s) |
|---|---|---|---|---|---|---|---|
| block/flow.tcl, mfab_slice_60 | 60% | 3262.7 | 1954.7 | 0.599 | 2154.7 | 4742 | 37 |
| block/flow.tcl, mfab_slice_70 | 70% | 2812.7 | 1954.7 | 0.695 | 2116.0 | 4608 | 127 |
| block/flow.tcl, mfab_slice_74 | 74% | 2657.9 | 1954.7 | 0.735 | 2116.0 | 4664 | 49 |
| ORFS, u60 | 60% | 3265.9 | 2035.8 | 0.623 | 2101.1 | 3362 | 72 |
| ORFS, u65 | 65% | 2946.6 | 2035.8 | 0.691 | 2101.1 | 3301 | 62 |
| ORFS, u68 | 68% | 2870.4 | 2035.8 | 0.709 | 2101.1 | 3369 | 75 |
| ORFS, u70 | 70% | 2618.2 | 2035.8 | 0.778 | 2101.1 | 3380 | 70 |
| ORFS, u71 | 71% | 2618.2 | 2035.8 | 0.778 | 2101.1 | 3456 | 84 |

The densest that routes with no violation was 74% for ours, of 60, 70, 72, 74, 75, 76 and 77% (from 75% on, detailed placement failed on a mux or a flip-flop between taps), and 71% for the kit's, of 60, 65, 68, 70, 71 and 72% (72% failed detailed placement). There the kit's slice takes 2618.2 um2 of core against our 2657.9 um2, 1.5% less. At about 0.69 cells over core ours takes 2812.7 um2 against 2946.6 um2, 4.5% less, and at the same 60% setting the cores are equal. Our netlist's cells are 4.0% smaller, but our taps add 161 um2, so the placed cells come out even, and our slice uses 37 to 43% more wire: a one-hot mux has four select nets where the kit's has two, and our taps stand every 18 um. So cells that are each smaller than the kit's do not yet make a smaller routing slice, as the plan found (*mfab cell library and sizing loop*, section 7). Earlier in the same session, before the clock inverters were added, our slice routed at 78% and failed at 74% and 76%, so the densest point moves by a few percent with the netlist and the flow's seeds.

One mux with its configuration is 25.80 + 4 x 17.74 = 96.77 um2 in our cells and 38.10 + 2 x 30.84 = 99.79 um2 in the kit's, 3% less. The flip-flop with its share of the mode latches is 45.16 + 2 x 17.74 / 8 = 49.60 um2 against 52.62 um2 for sg13g2_dfrbp_1.
