# Characterisation

We write the library's Liberty from our own ngspice runs on the netlists that `signoff extract` writes, with the model sections, supply and temperature that signoff uses for each corner (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). char/char.tcl characterises the combinational cells and the cells with no logic, char/sequential.tcl characterises mfab_mmff_1 and char/latch.tcl mfab_cfglat_1, char/library.tcl joins the cell files into one library per corner, and char/verilog.tcl writes each cell's Verilog model from the tt library.

## Runs

Reading the kit's models costs an ngspice process about 0.3 s of processor time before its first time step (mfab_rmux4_1's fixture with an operating point only, on 2026-12-21), more than one transient of the mux. The characterisers therefore run many transients in one process. Each cell has a fixture, a deck that holds the cell with a piecewise-linear source on every input and a load behind a zero-volt sense source on every output. A run sets the sources with `alter @vX[pwl]` and the loads with `alter`, runs `tran`, writes its waveform and frees it. A worker is one interactive ngspice process with one thread in a folder of its own under build/char/run/CORNER/CELL/workers. It reads its fixture once and then runs batch after batch of runs sent to its input, each batch ended by a marker that it echoes, so a fixture is read once a worker for the whole characterisation of a cell and corner. The runs of a table, or of one round of the constraint searches, are spread over one batch a worker, longest first onto the lightest batch, and each batch writes its waveforms and its share of the worker's output into a folder of its own. A worker keeps whatever the last run set, so a run must set every piecewise-linear source and load of its fixture and the parameters that the fixture's first run set, or the batch is refused. A batch fails where its output shows an error or a command that ngspice does not know, or where the worker ends before the marker. The leakage and pin capacitance decks still run as ngspice batch jobs of their own.

The flip-flop's runs start with its storage node at a set level (`.ic` on the extracted node `store`, set per run with `alterparam` and `reset`) instead of spending two clock edges on a first capture. A Q that does not stand at that level before the timed edge fails the run, so a renamed node cannot pass unseen.

Each characteriser prints its count of ngspice processes and transients and its processor time, the user and system time of tclsh and of every ngspice process it waited for, from /proc/self/stat. Every worker quits and is waited for before that figure is read. CI prints them for every cell and corner with their total.

## Tables

Delay, slew and energy tables are 7 by 7, as in the kit's own Liberty. Slews are the 20% to 80% time as measured, with `slew_derate_from_library : 1`, so our cells and the kit's time together in one OpenSTA run. An input ramp is a straight line whose 20% to 80% time is the index value. A power table's slew axis is `input_transition_time` and a delay table's `input_net_transition`, as in the kit. OpenSTA 3.1.0 reads a power table on the delay table's axis without a warning, but its report_power then stops with "unsupported table axes".

Each edge of a combinational run gets six time constants of a 10 kOhm drive on its load and 5 fF, about twelve of the mux's and the inverter's own at ss, so the output settles and the supply current falls to leakage before the next edge. The measurement refuses an edge that does not settle. Six instead of ten constants moved no delay, slew or energy of mfab_rmux4_1 (tt and ss) or mfab_inv_1 (ss) by more than 0.2% at seven grid points in a probe run of char/char.tcl on 2026-12-21, whose decks are not committed. The largest step is a fiftieth of the input ramp where that is at least a tenth of that time constant, that is where the ramp is at least five constants, and otherwise the whole time constant. At drive 1 that keeps the fiftieth at eight of the 49 points, 0.22 ns at 1 fF, 0.38 ns up to 7 fF and 0.6 ns up to 15 fF, a tie at the last compared as the deck writes both terms. The ramp term keeps the crowbar energy of a slow edge: the fall energy of mfab_inv_1 at 0.6 ns and 7 fF, 0.146 fJ with steps of a fiftieth of the ramp, came out 11% higher with a tenth in a probe run on 2026-12-21. On a fast edge the error control of the simulator, with signoff's tolerances, sets the steps. In probe runs of char/char.tcl on 2026-12-21, whose decks are not committed, a largest step of a tenth, a quarter, a half and the whole time constant on every edge took the accepted time steps of mfab_rmux4_1 at tt from 513,390 to 436,248, 408,701 and 395,827. The whole constant moved no delay, slew or energy of mfab_rmux4_1 (tt and ss) by more than 0.78%, but the fall energy of mfab_inv_1 at 0.6 ns and 7 fF by 7%, so slow edges keep the fiftieth of their ramp. A truncation error tolerance (trtol) of 1 instead of 0.15 would save about a third of the time steps, but in a full `make -j2 lib CHAR_JOBS=3` on 2026-12-21 with that tolerance it moved 244 slew entries at ss past 1%, by up to 2.8%, so the delay, slew and energy runs keep 0.15.

| grid | values |
|---|---|
| input slew (ns) | 0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6 |
| load of mfab_inv_1, mfab_rmux4_1 and mfab_cfglat_1 (pF) | 0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1 |
| load of mfab_mmff_1 Q (pF) | 0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06 |
| constraint slews, data and clock or G (ns) | 0.02, 0.2, 0.6 |

Every input's max_transition is the top slew, 0.6 ns. Each output's max_capacitance is the load at which its slowest slew at ss reaches 0.6 ns, found by a search over load in the ss characterisation, and the same figure goes into both libraries: make runs each cell at ss first, and the tt characterisation takes the figure from the cell's ss library (`-max-capacitance`), which it checks before any run for its supply, temperature and cell, and each figure for lying inside the search's range. mfab_inv_1 gets 88.6 fF and Q of mfab_mmff_1 37.7 fF. Between grid points the tables of mfab_inv_1 stay within 3.0% of ngspice at both corners (tests/interpolation.test in the two-core CI named under Budget).

## mfab_rmux4_1

The mux's selects are one-hot, which the cell row of char/cells.tcl states as a legal expression, the same set of states that signoff/mfab.toml declares for signoff (tests/char.test compares the two). A data input moves Y only under its own select. A select cannot move alone without leaving the legal states, so it moves together with a partner, the select that was high, which falls as it rises. Y then goes from one data input to another, so the select arcs are non_unate. Each table entry is the slowest over the moves. A pin that Y reads at neither end of a move (the two data inputs behind closed gates) is held low, and that move stands for the ones with the pin high, so a data arc has one side state and a select arc six (three partners, and the two data inputs in either order). A select's move with a partner is the partner's move seen the other way round, with the same data inputs: the select's rising edge is the partner's falling one. One run serves both, read falling first for the second, so the 24 select moves take 12 runs a grid point. Against runs of their own, this moved no entry of mfab_rmux4_1 by more than 0.14% at tt or ss in a probe run of char/char.tcl on 2026-12-21. Leakage is averaged over the 64 legal states only.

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

max_capacitance is 89.3 fF on Q and 89.1 fF on QN of mfab_cfglat_1, and 88.0 fF on Y of mfab_rmux4_1. The mux's load search first runs every move at the grid's top slew and load at ss and then searches on the slowest one alone, since the output stage sets the slew there. The latch's constraint runs hold G high from the start, so the latch takes D at the operating point, and G falls 0.2 ns after the start of the run or of a data change that comes before the edge. The figures of this note come from the run named under Budget.

## mfab_mmff_1

The cell's function is a statetable whose rows take D on a rising edge of CLK when MA is low and on a falling edge when MB is low, and hold otherwise. Q has a rising_edge arc under `when : "!MA"` and a falling_edge arc under `when : "!MB"`. Each delay, slew and energy entry is the slower of the two modes that its when allows, because every clock run holds a flip-flop in the single-edge mode and one in mode 00 on the same clock. A run starts with Q low and D high, captures at t2 and t3 with the other edge half way between, and D falls half a span before t3. Each edge's energy window ends half a ramp before the next clock edge starts, so no part of that edge is counted.

Q's energy tables carry the clock edges that move Q. CLK carries every other edge in sixteen internal_power groups, one for each state of MA, MB, D and Q, as sg13g2_dfrbp_1 does. In a state where an edge moves Q, that edge's power is a scalar zero, so each edge is counted once. The tables run over the seven clock slews and have no load axis, because Q stands still. They come from 14 runs a corner, one for each clock slew and level of D, on five flip-flops that share CLK and D: one in each mode with Q at D's level, and a fifth in mode 11 with Q at the other level, each with 0.5 fF on Q. CLK rises once to settle the cells from their operating point and then falls and rises with D standing. D then changes before a fall that mode 01 ignores and changes back before a rise that mode 10 ignores after capturing on the fall. The state before each edge is read from the waveform, and a run fails where Q moves by more than 10% of VDD at an edge that its state says leaves Q alone. Where several edges give one state, the greater energy is kept. A change of D draws current from the supply for about 0.3 ns (a probe of these runs at tt on 2026-12-21, whose waveforms are not committed), so each window starts 0.5 ns after it. The table and the figure below it read the committed libraries, from `make -j4 lib verilog CHAR_JOBS=3` on 2026-12-21.

| CLK edge with D and Q low, 0.06 ns slew (fJ) | tt | ss |
|---|---|---|
| rising, mode 00 | 40.9 | 33.1 |
| falling, mode 00 | 49.3 | 40.0 |
| rising, mode 01 | 39.5 | 32.0 |
| falling, mode 01 (disabled) | 17.8 | 14.2 |
| rising, mode 10 (disabled) | 12.2 | 9.8 |
| falling, mode 10 | 48.9 | 39.7 |
| rising, mode 11 (disabled) | 10.8 | 8.8 |
| falling, mode 11 (disabled) | 17.8 | 14.3 |

In mode 11 the energy of an edge changes with D and Q by less than 0.1 fJ at both corners.

char/power.tcl runs OpenSTA's report_power on one instance of every cell of a library, and compares OpenSTA's energy for one clock cycle of mfab_mmff_1 with ngspice on the extracted cell. The case is a 4 ns clock with 0.06 ns edges, 0.5 fF on Q, D tied low and MA and MB on the rails, with D and Q at activity 0 and duty 0 in OpenSTA. ngspice takes the cell's supply over three cycles after a first one. A ratio outside signoff's energy factor of 1.35 fails, and tests/power.test runs both at tt and ss on the built libraries. The table comes from `tclsh char/power.tcl` at each corner on the same libraries.

| mode | ngspice, tt (fJ a cycle) | OpenSTA, tt | ngspice, ss | OpenSTA, ss |
|---|---|---|---|---|
| 00 | 90.4 | 90.3 | 73.3 | 73.1 |
| 01 | 57.4 | 57.3 | 46.4 | 46.3 |
| 10 | 61.1 | 61.1 | 49.7 | 49.6 |
| 11 | 28.7 | 28.7 | 23.1 | 23.1 |

Setup and hold of D follow one definition. A data change counts as captured when Q ends within 10% of its new rail, a Q that should stand still strays less than half the swing, and the last 50% crossing of Q comes within 5% of the CLK-to-Q delay with the data far from the edge. Setup is the latest captured change before the edge, negative where it lies after the edge, and hold is the earliest change after the edge that leaves the stored value on time. Each point is searched first on a flip-flop in the mode that enables its edge alone and then in mode 00, so each entry is the worse of the two modes. The mode 00 stage runs its own reference and then the passing end of the first bracket: where mode 00 passes there, the search ends with that bracket, and otherwise it steps out to the good side with a 5 ps step, the failing end kept. Q starts at its old level, or for hold at the new level so that the edge must take the old one, and D at the level it leaves, both from the operating point, so data far before the edge is data from the start of the run. CLK stands still until the timed edge, 0.2 ns after the start of the run or of a data change that comes before the edge, so no other edge captures in mode 00.

The constraint and pulse width runs take a truncation error tolerance (trtol) of 0.5 where the delay runs keep signoff's 0.15. In two runs of char/sequential.tcl at ss on 2026-12-21, side by side on three workers each, it moved no setup, hold or pulse width entry by more than 0.72 ps against the tolerance of 0.15 and took 606 s of processor time against 683 s. A tolerance of 1 saved more but moved entries by up to 1.8 ps. Signoff does not simulate this cell's constraints, and our constraint test checks them 2 ps to the safe side.

Each stage first takes the flip-flop's reference CLK-to-Q in its mode from a run in which D stands from the start at the level the edge takes, as data far from the edge. That run depends only on the edge, that level, the clock slew, the mode and the largest step, which the slower of the clock and data ramps sets, so setup of one data edge shares it with hold of the other, and the 144 searches of a corner take 32 reference runs. A constraint within 0.1 ns of 1.6 ns is refused. It then steps out from a seed, doubling a first step until the result turns. Where two runs on one side have margins that moved, the margin being how far CLK-to-Q lies past its 5% bound, the step goes to the boundary that their secant predicts. Inside the bracket a secant step between the margins of its ends (halving the margin of an end that stands twice) estimates the boundary, and the next run goes half a picosecond from it towards the farther end, so two runs that land as expected close the bracket to 1 ps. Bisection takes over where an end has no margin, where the bracket is within 2 ps, or where three runs did not halve it. The middle point of each table starts at the edge with a 20 ps step, or for hold at its reference CLK-to-Q, the points before it start from its result, the points after it on the line through the middle and the point opposite, and the corners from their row and column neighbours less the middle, each with a 5 ps step and each as soon as the points it needs are found in the first stage. A bracket may take twice its count of halvings plus two, since a secant run can land short. The setups come out negative, because the latch opens after the edge.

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

The table gives the cost of each characterisation in the run that wrote the libraries of commit 8d46911, `taskset -c 0,1 make lib verilog CHAR_JOBS=2` on 2026-12-21 with the code committed beside them, before the clock pin runs of mfab_mmff_1, on this eight-core machine pinned to two cores and with nothing else running: 546 s of wall time and 949 s of processor time. The two columns before are the run of commit 145da74 that the first round of this work committed, and the one-process-a-run figures of the earlier notes. The tt characterisation takes its max_capacitance from the ss library, so its transients are fewer by the load search.

| cell | corner | ngspice processes | transients | processor time (s) | processor time at 145da74 (s) | ngspice runs before 145da74 |
|---|---|---|---|---|---|---|
| mfab_inv_1 | tt, ss | 3, 4 | 49, 64 | 1.4, 1.8 | 4.8, 6.6 | |
| mfab_tap, mfab_fill_1 | tt, ss | 1 each | 0 | 0.1 to 0.3 | 0.1 to 0.3 | |
| mfab_mmff_1 | tt, ss | 6, 7 | 797, 820 | 302.8, 259.3 | 522.4, 595.8 | 887, 904 |
| mfab_cfglat_1 | tt, ss | 6, 8 | 440, 507 | 72.7, 88.0 | 158.2, 150.5 | 563, 568 |
| mfab_rmux4_1 | tt, ss | 3, 5 | 784, 826 | 112.9, 108.9 | 215.6, 211.5 | 1415, 1415 |
| all six | both | 47 | 4287 | 949 | 1866 | |

CI on a clean clone of commit 8d46911 pinned to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME) spent 914.6 s of processor time and 520.8 s of wall time in characterisation, with almost nothing else running on the machine. Four tests of that commit read load-search figures from the committed library, which the rebuilt libraries had just moved, so make stopped before `signoff run`; commit f956f7f gave those tests a library of their own. CI on a clean clone of f956f7f, pinned the same way, ended in 1,364 s with 642 passed and 0 failed, and `signoff run` ended SIGNOFF OPEN with arcs re-simulating all 223 items of the new libraries within its tolerance. In that run other jobs used the remaining cores for most of the characterisation, which took 1,136.5 s of processor time. Both runs are within the plan's 1,200 s and 30 minutes, so the pending row ci:characterisation_budget is gone. The clock pin runs of mfab_mmff_1 add 14 transients a corner, 811 at tt and 834 at ss. CI on a clean clone of commit 4ffbe17, which brought them, pinned the same way with an empty HOME, spent 874.8 s of processor time in characterisation and ended in 1,267 s with 735 passed and 0 failed and `signoff run` at SIGNOFF OPEN.

| cell | corner | processor time (s), CI of 8d46911 | processor time (s), CI of f956f7f | processor time (s), CI of 4ffbe17 |
|---|---|---|---|---|
| mfab_inv_1 | tt, ss | 1.9, 2.6 | 1.5, 2.0 | 0.9, 1.3 |
| mfab_mmff_1 | tt, ss | 243.2, 301.8 | 359.7, 308.1 | 337.7, 253.4 |
| mfab_cfglat_1 | tt, ss | 58.5, 80.6 | 90.0, 91.3 | 52.2, 59.1 |
| mfab_rmux4_1 | tt, ss | 120.9, 104.1 | 159.5, 123.5 | 85.3, 84.5 |
| all six | both | 914.6 | 1136.5 | 874.8 |

Processor time moves between runs of the same code on this machine by up to a third. Two runs of the same ten clock runs of mfab_mmff_1 on an idle core took 17.3 s and 19.4 s of user time half an hour apart, and the flip-flop at ss took 358 s and 447 s in two library runs of one code state, one of them beside other jobs. The transients and the time steps are the steadier measure. At tt the flip-flop's constraint searches went from 574 transients and 151,553 accepted time steps on two flip-flops at 145da74 to 659 transients and 136,211 time steps on one, and the mux's runs from 1,372 transients and 513,390 time steps to 784 and 234,305.

Where the time went, in the order the changes came:

- Constraint searches of mfab_mmff_1 on one flip-flop in two stages, from the operating point: before the references were shared, 768 transients on one flip-flop at tt against 574 on two, so about half the work.
- One batch a worker and persistent workers: 123 to 160 ngspice processes a corner for the flip-flop and the latch became 6 to 8, about 0.3 s of processor time each.
- Mirrored select moves of mfab_rmux4_1: 16 runs a grid point instead of 28.
- The whole time constant as the largest step on fast edges of the combinational runs: 20% fewer time steps for the mux.
- Shared reference runs: 32 a corner instead of 144 for the flip-flop.
- The load search at ss only: 56 transients of the latch, 18 of the flip-flop and 42 of the mux fewer at tt.
- The latch's constraint runs from the operating point: 30% fewer time steps in them.

In mfab_mmff_1 the clock runs now take about half the time steps, counted on both flip-flops of each run, and the constraint searches the other half. A constraint point takes about 9 transients on one flip-flop over both stages, its share of the reference runs included.

## Liberty before and after

char/compare_liberty.tcl compared the rebuilt libraries entry by entry with those of commit a16bec5, the last before this work, and with those of commit 74e7ca2, the first round's, with bounds of 1% or 1 ps, whichever is larger, for delay, slew and constraint entries, and 2% for energy, capacitance and leakage. Each corner has 5,366 entries. The rebuilt libraries are those of commit 8d46911, from the run named under Budget. The committed libraries, from `make -j4 lib verilog CHAR_JOBS=3` on 2026-12-21, differ from them only in the power templates' slew axis and in the CLK internal_power groups of mfab_mmff_1, by `diff` of the two.

| kind | entries | past the bound against a16bec5, tt and ss | largest difference within the bound | past the bound against 74e7ca2, tt and ss | largest difference against 74e7ca2 |
|---|---|---|---|---|---|
| delay | 1470 | 0, 0 | 0.28% | 0, 0 | 0.12% |
| slew | 1470 | 0, 0 | 0.71% | 0, 0 | 0.35% |
| constraint | 111 | 6, 3 | | 0, 0 | 0.33 ps (1.4% of a -23 ps hold) |
| energy | 1274 | 160, 157 | | 0, 1 | 1.07% within the bound |
| capacitance | 50 | 0, 0 | 0.76% | 0, 0 | 0.06% |
| leakage | 92 | 0, 0 | 0% | 0, 0 | 0% |

Against a16bec5 every entry past its bound has one of four causes, the same entries as after the first round.

- Mode 00 hold of mfab_mmff_1 on the falling edge (5 entries at tt, 3 at ss), the change this work was asked for. The row at the fastest data slew grows by 4.7 to 10.9 ps at tt and 15.4 to 16.8 ps at ss, because mode 00 samples later than mode 10.
- Minimum CLK high of mfab_mmff_1 at tt, 2.6 ps wider, because the pulse width runs start from the storage level (see above).
- Clock energy of mfab_mmff_1 (156 entries at each corner, 98 rise and 58 fall). The earlier runs ended each energy window at 0.95 of a span while the next clock edge began half a ramp before the span's end, so at the slowest three clock slews the window took part of that edge and its current was taken as leakage. The old tables show it as a dip at slow slews (0.0212 pJ against 0.0421 pJ at the fastest slew for the rising edge at 60 fF, tt), where the new ones are flat (0.0424 and 0.0432 pJ). At every slew the rise energy also grew by 2.7% at the lightest load and up to 9.5% at the heaviest, and the fall energy at the two heaviest loads by 3 to 8%, so that both now change little with load, as an internal energy should. Their cause inside the cell was not traced. The earlier runs followed a capture and a return edge a few nanoseconds before, where the rise captures now start from the operating point, and the cell's floating stack nodes take tens of nanoseconds to settle. A probe in this work that started the fall captures from the operating point as well, with four flip-flops and one edge a run, raised every fall energy by a further 4.7 to 17% (char/sequential.tcl at tt on 2026-12-21, decks not committed), so the clock runs keep their two captures a run.
- Fall energy of mfab_inv_1 at the slowest slews and heaviest loads (4 entries at tt, 1 at ss), values of -0.3 to -0.6 fJ, the difference of two small charges, which moved by 0.009 to 0.015 fJ with the wider steps on the load's time constant.

Against 74e7ca2 only the fall energy of mfab_inv_1 at 0.6 ns and 55 fF at ss moved past its bound, by 2.004% of -0.44 fJ, with the whole time constant as the largest step on that fast-against-its-load edge.

signoff's arcs check re-simulated the new libraries within its tolerance in the CI of f956f7f named under Budget.

