# Characterisation

We write the library's Liberty from our own ngspice runs on the netlists that `signoff extract` writes, with the model sections, supply and temperature that signoff uses for each corner (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). char/char.tcl characterises the combinational cells and the cells with no logic, char/sequential.tcl characterises mfab_mmff_1 and char/latch.tcl mfab_cfglat_1, char/library.tcl joins the cell files into one library per corner, and char/verilog.tcl writes each cell's Verilog model from the tt library.

## Runs

Reading the kit's models costs an ngspice process about 0.25 s before its first time step, as much as a short transient. The characterisers therefore run many transients in one process. Each cell has a fixture, a deck that holds the cell with a piecewise-linear source on every input and a load behind a zero-volt sense source on every output. A run sets the sources with `alter @vX[pwl]` and the loads with `alter`, runs `tran`, writes its waveform and frees it. The runs of a table are spread over at most twice as many decks as there are workers, at least four runs a deck but never fewer decks than workers, longest first onto the lightest deck, and each deck is one ngspice process with one thread in a folder of its own under build/char/run/. A run that ngspice cannot finish fails the whole deck.

The flip-flop's runs start with its storage node at a set level (`.ic` on the extracted node `store`, set per run with `alterparam` and `reset`) instead of spending two clock edges on a first capture. A Q that does not stand at that level before the timed edge fails the run, so a renamed node cannot pass unseen.

Each characteriser prints its count of ngspice processes and transients and its processor time, the user and system time of tclsh and of every ngspice process it waited for, from /proc/self/stat. CI prints them for every cell and corner with their total.

## Tables

Delay, slew and energy tables are 7 by 7, as in the kit's own Liberty. Slews are the 20% to 80% time as measured, with `slew_derate_from_library : 1`, so our cells and the kit's time together in one OpenSTA run. An input ramp is a straight line whose 20% to 80% time is the index value.

Each edge of a combinational run gets six time constants of a 10 kOhm drive on its load and 5 fF, about twelve of the mux's and the inverter's own at ss, so the output settles and the supply current falls to leakage before the next edge. The measurement refuses an edge that does not settle. Six instead of ten constants moved no delay, slew or energy of mfab_rmux4_1 (tt and ss) or mfab_inv_1 (ss) by more than 0.2% at seven grid points in a probe run of char/char.tcl on 2026-12-21, whose decks are not committed. The largest step is a fiftieth of the input ramp or a tenth of that time constant, whichever is longer. The ramp term keeps the crowbar energy of a slow edge. The fall energy of mfab_inv_1 at 0.6 ns and 7 fF, 0.146 fJ with steps of a fiftieth of the ramp, came out 11% higher with a tenth in a probe run on 2026-12-21. The error control of the simulator sets the steps on the edges, with signoff's tolerances. A truncation error tolerance (trtol) of 1 instead of 0.15 would save about a third of the time steps, but in a full `make -j2 lib CHAR_JOBS=3` on 2026-12-21 with that tolerance it moved 244 slew entries at ss past 1%, by up to 2.8%, so the delay, slew and energy runs keep 0.15.

| grid | values |
|---|---|
| input slew (ns) | 0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6 |
| load of mfab_inv_1, mfab_rmux4_1 and mfab_cfglat_1 (pF) | 0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1 |
| load of mfab_mmff_1 Q (pF) | 0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06 |
| constraint slews, data and clock or G (ns) | 0.02, 0.2, 0.6 |

Every input's max_transition is the top slew, 0.6 ns. Each output's max_capacitance is the load at which its slowest slew at ss reaches 0.6 ns, found by a search over load at ss, and the same figure goes into both libraries. mfab_inv_1 gets 88.6 fF and Q of mfab_mmff_1 37.7 fF. Between grid points the tables of mfab_inv_1 stay within 3.0% of ngspice at both corners (tests/interpolation.test in the two-core CI named under Budget).

## mfab_rmux4_1

The mux's selects are one-hot, which the cell row of char/cells.tcl states as a legal expression, the same set of states that signoff/mfab.toml declares for signoff (tests/char.test compares the two). A data input moves Y only under its own select. A select cannot move alone without leaving the legal states, so it moves together with a partner, the select that was high, which falls as it rises. Y then goes from one data input to another, so the select arcs are non_unate. Each table entry is the slowest over the moves. A pin that Y reads at neither end of a move (the two data inputs behind closed gates) is held low, and that move stands for the ones with the pin high, so a data arc has one side state and a select arc six (three partners, and the two data inputs in either order). Leakage is averaged over the 64 legal states only.

## mfab_cfglat_1

char/latch.tcl characterises the configuration latch. Its Liberty has a latch group (IQ and IQN, enabled by G, data D), D-to-Q and D-to-QN arcs while G is high, G-to-Q and G-to-QN arcs on the rising edge of G, setup and hold of D against the falling edge of G, and a minimum pulse width of G high. Every arc deck holds two latches on the same inputs, one with the load on Q and QN open and one the other way round, since Q and QN are buffered from the two storage nodes. The whole internal energy goes on Q's arcs, taken from the latch whose QN is open, and QN carries none, so an STA counts each event once.

Setup and hold follow the definition of the flip-flop, applied to both outputs, each left open, the lightest load, under which a glitch is largest. For setup, D changes while G is high, and Q and QN must each take the new level with the last 50% crossing within 5% of their own D-to-Q and D-to-QN delays with the data far from the edge. For hold, the outputs stand still, so a run passes only when neither crosses half the swing after G falls, even where it comes back before the end. QN comes from the storage node itself and shows a failing hold that Q, two stages further on, can hide. The pulse width of G is the narrowest pulse that stores new data with both outputs on time against a full pulse.

| figure | tt | ss |
|---|---|---|
| mfab_cfglat_1, minimum G high (ns) | 0.114 | 0.189 |
| mfab_cfglat_1, setup of D at the middle point, rise and fall (ns) | 0.205, 0.267 | 0.202, 0.310 |
| mfab_cfglat_1, hold of D at the middle point, rise and fall (ns) | -0.083, -0.174 | -0.094, -0.206 |
| mfab_cfglat_1, mean leakage (pW) | 190 | 1051 |
| mfab_rmux4_1, mean leakage over the legal states (pW) | 236 | 1475 |

max_capacitance is 89.3 fF on Q and 89.1 fF on QN of mfab_cfglat_1, and 88.0 fF on Y of mfab_rmux4_1. The mux's load search first runs every move at the grid's top slew and load at ss and then searches on the slowest one alone, since the output stage sets the slew there. The latch's constraint runs hold G high from the start, so the latch takes D at the operating point and G falls 1.6 ns after data far from the edge plus the slowest ramp. The figures of this note come from the run named under Budget.

## mfab_mmff_1

The cell's function is a statetable whose rows take D on a rising edge of CLK when MA is low and on a falling edge when MB is low, and hold otherwise. Q has a rising_edge arc under `when : "!MA"` and a falling_edge arc under `when : "!MB"`. Each delay, slew and energy entry is the slower of the two modes that its when allows, because every clock run holds a flip-flop in the single-edge mode and one in mode 00 on the same clock. A run starts with Q low and D high, captures at t2 and t3 with the other edge half way between, and D falls half a span before t3. Each edge's energy window ends half a ramp before the next clock edge starts, so no part of that edge is counted.

Setup and hold of D follow one definition. A data change counts as captured when Q ends within 10% of its new rail, a Q that should stand still strays less than half the swing, and the last 50% crossing of Q comes within 5% of the CLK-to-Q delay with the data far from the edge. Setup is the latest captured change before the edge, negative where it lies after the edge, and hold is the earliest change after the edge that leaves the stored value on time. Every constraint run holds a flip-flop in the mode that enables its edge alone and one in mode 00, on the same CLK and D, and passes only when both do, so each entry is the worse of the two modes. Q starts at its old level (or, for hold, at the level that D leaves 1.6 ns before the edge), and CLK stands still until the timed edge, so no other edge captures in mode 00.

The constraint and pulse width runs take a truncation error tolerance (trtol) of 0.5 where the delay runs keep signoff's 0.15. In two runs of char/sequential.tcl at ss on 2026-12-21, side by side on three workers each, it moved no setup, hold or pulse width entry by more than 0.72 ps against the tolerance of 0.15 and took 606 s of processor time against 683 s. A tolerance of 1 saved more but moved entries by up to 1.8 ps. Signoff does not simulate this cell's constraints, and our constraint test checks them 2 ps to the safe side.

Each point first runs with data 1.6 ns from the edge, which gives each flip-flop's reference CLK-to-Q, and a constraint within 0.1 ns of that is refused. It then steps out from a seed, doubling a first step until the result turns. Where two runs on one side have margins that moved, the margin being how far CLK-to-Q lies past its 5% bound, the step goes to the boundary that their secant predicts. Inside the bracket a secant step between the margins of its ends (halving the margin of an end that stands twice) estimates the boundary, and the next run goes half a picosecond from it towards the farther end, so two runs that land as expected close the bracket to 1 ps. Bisection takes over where an end has no margin, where the bracket is within 2 ps, or where three runs did not halve it. The middle point of each table starts at the edge with a 20 ps step, or for hold at its reference CLK-to-Q, the points before it start from its result, the points after it on the line through the middle and the point opposite, and the corners from their row and column neighbours less the middle, each with a 5 ps step and each as soon as the points it needs are found. A bracket may take twice its count of halvings plus two, since a secant run can land short. The setups come out negative, because the latch opens after the edge.

The minimum pulse width of CLK is the wider of two cases for each polarity: the pulse that follows a capture edge, which must last until the latch has taken the data, and the pulse that leads into a capture edge, during which the clock chain must recover. Leakage is given per input state from an operating point, whose latch settles into a stored value of its own choosing.

| figure | tt | ss |
|---|---|---|
| minimum CLK high (ns) | 0.246 | 0.414 |
| minimum CLK low (ns) | 0.291 | 0.472 |
| mean leakage (pW) | 441 | 1803 |

The pulse width runs start from the storage level too. The high pulse after a rising capture comes out 2.6 ps (tt) and 3.7 ps (ss) wider than in the earlier runs, which followed a full clock cycle, and 2.5 ps wider at tt with the delay runs' tolerance. The wider figure is the safe side, so we keep it.

signoff does not simulate constraints of a cell whose function is a statetable, so char/constraint_test.tcl checks them with code of its own. At the middle point of each of the eight setup and hold tables the cell must work with the Liberty value plus 2 ps in both the single-edge mode and mode 00, and be disturbed 30% short of it in at least one of them, since the entry is the worse of the two. Its deck holds one flip-flop in each mode on the same CLK and D, and in mode 00 every change of D keeps 1.3 ns behind the edge before the capture, past the longest hold at ss. One setup point is compared with a sweep of data times in 1 ps steps, taking the worse mode's latest pass (tests/constraints.test). At the middle points the two modes agree within about 1 ps. The mode 00 hold on the falling edge is longer mainly at the fastest data slew, which tests/constraints.test (mode-00-short-hold) runs from a single-edge table, expecting mode 00 alone to fail.

The comparison with the kit's flop (`make comparison`) reads both Liberty files in one OpenSTA run. tests/compare_kit.test runs it at table points, where each reported figure must equal the table entry: sg13g2_dfrbp_1's CLK to Q and setup at 0.0186 ns and 1 fF, mfab_mmff_1's CLK to Q on both edges at 0.025 ns and 2 fF and its setup on both edges at 0.02 ns, from a frozen copy of our tt Liberty.

## Budget

The table gives the cost of each characterisation in the run that wrote the committed libraries, `taskset -c 0,1 make lib verilog CHAR_JOBS=2` with the code of commit 145da74 on this eight-core machine pinned to two cores, 19 minutes of wall time. The runs before this change are those of the earlier notes, one ngspice process each.

| cell | corner | ngspice processes | transients | processor time (s) | ngspice runs before |
|---|---|---|---|---|---|
| mfab_inv_1 | tt, ss | 20, 20 | 64, 64 | 4.8, 6.6 | |
| mfab_tap, mfab_fill_1 | tt, ss | 1 each | 0 | 0.1 to 0.3 | |
| mfab_mmff_1 | tt, ss | 142, 147 | 730, 745 | 522.4, 595.8 | 887, 904 |
| mfab_cfglat_1 | tt, ss | 120, 114 | 495, 500 | 158.2, 150.5 | 563, 568 |
| mfab_rmux4_1 | tt, ss | 23, 23 | 1414, 1414 | 215.6, 211.5 | 1415, 1415 |
| all six | both | 613 | 5426 | 1866 | |

The total is 31 minutes of processor time, down from roughly 80, against the plan's 20.

CI on a clean clone of commit e3d4797 pinned to two cores (`taskset -c 0,1 bash .ci/run`, nothing else running) ended in 1,703 s with 571 passed and 0 failed, and `signoff run` ended SIGNOFF OPEN, with arcs re-simulating all 223 items of the new libraries within its tolerance. Characterisation took 1,039 s of it and 1,816 s of processor time, own tests 239 s and `signoff run` 375 s. So CI now fits the plan's 30 minutes on two cores, and the pending row ci:two_cores is gone, but the characterisation budget of 20 minutes of processor time is not met and stays a pending row of its own.

| cell | corner | ngspice processes | transients | processor time (s) |
|---|---|---|---|---|
| mfab_inv_1 | tt, ss | 20, 20 | 64, 64 | 7.1, 6.6 |
| mfab_mmff_1 | tt, ss | 158, 162 | 730, 745 | 515.5, 553.1 |
| mfab_cfglat_1 | tt, ss | 167, 160 | 495, 500 | 132.0, 153.2 |
| mfab_rmux4_1 | tt, ss | 23, 23 | 1414, 1414 | 234.9, 213.0 |

Processor time moves between runs of the same characterisation on this machine with the load of other jobs. mfab_rmux4_1 at tt took 215.6 s, 305.5 s and 234.9 s in the three runs named here. A two-core CI of commit 145da74 made while other characterisations ran on the remaining cores took 1,949 s, 2,045 s of it processor time in characterisation. In mfab_mmff_1 the constraint searches take about 60% of the time steps and the clock runs 30%. A constraint point takes 8 transients on average, a hold point more than a setup point, because a failing hold run leaves no margin for the secant step and bisection takes over. The mux's 1414 transients are 28 moves at 49 points, each about 0.15 s.

## Liberty before and after

char/compare_liberty.tcl compared the rebuilt libraries with those of commit a16bec5, the last before this change, entry by entry with bounds of 1% or 1 ps, whichever is larger, for delay, slew and constraint entries, and 2% for energy, capacitance and leakage. Each corner has 5,366 entries.

| kind | entries | past the bound, tt | past the bound, ss | largest difference within the bound |
|---|---|---|---|---|
| delay | 1470 | 0 | 0 | 0.27% |
| slew | 1470 | 0 | 0 | 0.73% |
| constraint | 111 | 6 | 3 | 4.2 ps (0.9%) |
| energy | 1274 | 160 | 158 | |
| capacitance | 50 | 0 | 0 | 0.70% |
| leakage | 92 | 0 | 0 | 0% |

Every entry past its bound has one of four causes.

- Mode 00 hold of mfab_mmff_1 on the falling edge (5 entries at tt, 3 at ss), the change this work was asked for. The row at the fastest data slew grows by 5.1 to 11.0 ps at tt and 16.0 to 16.8 ps at ss, because mode 00 samples later than mode 10.
- Minimum CLK high of mfab_mmff_1 at tt, 2.6 ps wider, because the pulse width runs now start from the storage level (see above).
- Clock energy of mfab_mmff_1 (157 entries at each corner). The earlier runs ended each energy window at 0.95 of a span while the next clock edge began half a ramp before the span's end, so at the slowest three clock slews the window took part of that edge and its current was taken as leakage. The old tables show it as a dip at slow slews (0.0212 pJ against 0.0421 pJ at the fastest slew for the rising edge at 60 fF, tt), where the new ones are flat (0.0424 and 0.0432 pJ). At every slew the rise energy also grew by 2.7% at the lightest load and up to 9.5% at the heaviest, and the fall energy at the two heaviest loads by 3 to 8%, so that both now change little with load, as an internal energy should. Their cause inside the cell was not traced. The earlier runs followed a capture and a return edge a few nanoseconds before, where the new ones start from the operating point, and the cell's floating stack nodes take tens of nanoseconds to settle.
- Fall energy of mfab_inv_1 at the slowest slew and the three heaviest loads at tt and the heaviest at ss, values of -0.3 to -0.5 fJ, the difference of two small charges, which moved by 0.008 to 0.015 fJ with the wider step on the load's time constant.

signoff's arcs check re-simulated the new libraries within its tolerance in the CI run named under Budget.
