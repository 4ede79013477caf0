# Characterisation

We write the library's Liberty from our own ngspice runs on the netlists that `signoff extract` writes, with the model sections, supply and temperature that signoff uses for each corner (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). Every run is one ngspice process with one thread in a folder of its own under build/char/run/. char/char.tcl characterises the combinational cells and the cells with no logic, char/sequential.tcl characterises mfab_mmff_1, char/library.tcl joins the cell files into one library per corner, and char/verilog.tcl writes each cell's Verilog model from the tt library.

## Tables

Delay, slew and energy tables are 7 by 7, as in the kit's own Liberty. Slews are the 20% to 80% time as measured, with `slew_derate_from_library : 1`, so our cells and the kit's time together in one OpenSTA run. An input ramp is a straight line whose 20% to 80% time is the index value.

| grid | values |
|---|---|
| input slew (ns) | 0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6 |
| load of mfab_inv_1 (pF) | 0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1 |
| load of mfab_mmff_1 Q (pF) | 0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06 |
| constraint slews, data and clock (ns) | 0.02, 0.2, 0.6 |

Every input's max_transition is the top slew, 0.6 ns. Each output's max_capacitance is the load at which its slowest slew at ss reaches 0.6 ns, found by a search over load at ss, and the same figure goes into both libraries. mfab_inv_1 gets 89.2 fF and Q of mfab_mmff_1 37.7 fF. Between grid points the tables of mfab_inv_1 stay within 3.2% of ngspice at both corners (tests/interpolation.test).

## mfab_mmff_1

The cell's function is a statetable whose rows take D on a rising edge of CLK when MA is low and on a falling edge when MB is low, and hold otherwise. Q has a rising_edge arc under `when : "!MA"` and a falling_edge arc under `when : "!MB"`. Each delay, slew and energy entry is the slower of the two modes that its when allows, because one deck at every grid point holds a flip-flop for each capture edge in each such mode.

Setup and hold of D follow one definition. A data change counts as captured when Q ends within 10% of its new rail, a Q that should stand still strays less than half the swing, and the last 50% crossing of Q comes within 5% of the CLK-to-Q delay with the data far from the edge. Setup is the latest captured change before the edge, negative where it lies after the edge, and hold is the earliest change after the edge that leaves the stored value on time. Each point steps out from a seed, doubling a first step until the result turns, and then bisects to 1 ps. The middle point of each table starts at the edge with a 20 ps step. The four points beside it start from its result, and the four corners from their row and column neighbours less the middle, each with a 5 ps step. The reference CLK-to-Q comes from data 1.6 ns from the edge, and a constraint within 0.1 ns of that is refused. Setup and hold are measured in the mode that enables their edge alone, and mode 00 uses the same tables, which is a pending row until one point per table shows mode 00 within 2 ps of them. The setups come out negative, because the latch opens after the edge.

The minimum pulse width of CLK is the wider of two cases for each polarity: the pulse that follows a capture edge, which must last until the latch has taken the data, and the pulse that leads into a capture edge, during which the clock chain must recover. Leakage is given per input state from an operating point, whose latch settles into a stored value of its own choosing.

| figure | tt | ss |
|---|---|---|
| minimum CLK high (ns) | 0.243 | 0.410 |
| minimum CLK low (ns) | 0.289 | 0.468 |
| mean leakage (pW) | 441 | 1803 |
| ngspice runs | 887 | 904 |
| time (s) | 403 | 386 |

The figures come from `make -j2 CHAR_JOBS=4 lib` on 2026-12-20, which characterised both corners side by side with four workers each on an eight-core machine, 39 minutes of processor time for the two. CI prints the runs and time of each cell and corner. The characterisation is the largest part of CI, and on a two-core machine it would take about 20 minutes.

signoff does not simulate constraints of a cell whose function is a statetable, so char/constraint_test.tcl checks them with code of its own. At the middle point of each of the eight setup and hold tables the cell must work with the Liberty value plus 2 ps and be disturbed 30% short of it, and one setup point is compared with a sweep of data times in 1 ps steps (tests/constraints.test).

The comparison with the kit's flop (`make comparison`) reads both Liberty files in one OpenSTA run. tests/compare_kit.test runs it at table points, where each reported figure must equal the table entry: sg13g2_dfrbp_1's CLK to Q and setup at 0.0186 ns and 1 fF, mfab_mmff_1's CLK to Q on both edges at 0.025 ns and 2 fF and its setup on both edges at 0.02 ns, from a frozen copy of our tt Liberty.
