# mfab_rmux4_1

mfab_rmux4_1 is the routing mux of the fabric. One of A0 to A3 passes to Y through a transmission gate chosen by S0 to S3, which are one-hot and active high, and two inverters restore the level.

| pin | direction | function |
|---|---|---|
| A0 to A3 | input | data |
| S0 to S3 | input | one-hot selects, active high |
| Y | output | the selected input |
| VDD, VSS | supply | |

## Circuit

Each select drives the NMOS of its transmission gate and an inverter that makes its complement for the PMOS, so the latch that sets a select drives one pin. The four gates meet at the node `mux`, and an inverter (0.30 and 0.45 um) and a second one the size of mfab_inv_1 make Y. The transmission gates are 0.50 um NMOS and 0.74 um PMOS. With no select high, `mux` floats and Y is not defined, which the one-hot rule excludes. The Verilog model and Liberty give Y = (A0 & S0) | (A1 & S1) | (A2 & S2) | (A3 & S3), and signoff is told the legal states with `legal` in signoff/mfab.toml.

## Layout

The cell is 16 sites (7.68 um, 25.81 um2), the plan's aim and under the specification's limit of 18 sites, against 38.10 um2 for sg13g2_mux4_1. Its ten NMOS stand in five strips, [s1_n MN_SN1 VSS MN_SN0 s0_n], [A0 MN_T0 mux MN_T1 A1], [Y MN_Y VSS MN_R mux_n], [A2 MN_T2 mux MN_T3 A3] and [s3_n MN_SN3 VSS MN_SN2 s2_n], with the PMOS strips matching, and the spare 0.03 um is split between the side edges.

| pin | Via1 landing (um) |
|---|---|
| S0 | (0.72, 2.10) |
| A0 | (1.68, 0.84) |
| S1 | (2.16, 1.26) |
| A1 | (2.64, 2.10) |
| Y | (3.60, 2.10) |
| A2 | (5.04, 2.10) |
| S2 | (5.52, 1.26) |
| A3 | (6.00, 0.84) |
| S3 | (6.96, 2.10) |

The NMOS and PMOS sides of `mux` run on levels 1 and 5 and meet through the gate poly of the restoring inverter. Eight Metal2 jumpers carry A0 to A3, Y, s0_n, s3_n and mux_n across the levels.

## Power-up

Configuration latches power up in any state, so a mux can start with two or more selects high or with none. With two high and their inputs apart, the data drivers fight through two transmission gates; with none high, `mux` floats and drifts towards mid-rail, and the restoring inverter draws current. The fabric is therefore cleared before any clock runs: every configuration strobe G goes high with every data line low, so every latch clears at once in one G pulse (*mfab_cfglat_1*, section Power-up). S0 takes its latch's QN and S1 to S3 take Q, so a cleared mux selects A0 and none floats. The clear bounds how long a fight lasts: from power-up to the end of the first G pulse.

The current with selects high and their inputs apart, from `tclsh char/mux_fight.tcl -netlist build/extracted/mfab_rmux4_1.spice -corners "tt ss ff" -work build/mux_fight` on the extracted cell on 2026-12-21, with ideal data sources, so these are the cell's own bound; behind real drivers it is lower. Two selects high is S0 and S1 with A0 high and A1 low, four is all of them with A0 and A2 high.

| corner | selects high | from the supply (uA) | from the data drivers (uA) |
|---|---|---|---|
| tt (1.20 V, 25 C) | two | 1.1 | 155.1 |
| tt | four | 1.1 | 310.3 |
| ss (1.08 V, 125 C) | two | 0.7 | 84.7 |
| ss | four | 0.7 | 169.5 |
| ff (1.32 V, -40 C) | two | 6.6 | 260.5 |
| ff | four | 6.6 | 521.0 |

The data drivers' current is what the high drivers deliver, which flows through the mux into the low ones. The plan gives 96 uA at tt and 159 uA at ff for two selects high (*mfab cell library and sizing loop*, section 4), measured behind drivers of their own, which we did not repeat; ideal sources set the cell's own bound, about 1.6 times that. tests/mux_fight.test checks the script against ideal 1 kOhm switches, whose currents follow by hand. After the clear the bench `cfg_clear` reads 0.64 nA at tt and 4.6 nA at ss from the mux's supply and drivers, against the specification's 10 nA (`signoff sim signoff/mfab.toml cfg_clear` on 2026-12-21). A keeper on `mux` would hold it without the clear, but it slowed A0 to Y at ss by 13 to 60% over channel lengths from 0.13 to 2 um and costs a site, so the mux has none (*Design review of the plan*, row 19 on).

## Select complements

Taking the complements from the latches' QN pins instead would save 3 sites in a tile of one mux and four latches (57 against 60 sites), at the cost of four more pins and a select change that moves four pins at once. The study is in doc/cells/mfab_rmux4_1.md, and the mux keeps its complements inside.

The characterisation of its select arcs, which move a select together with the one it takes over from, is in the characterisation note, and the comparison with sg13g2_mux4_1 in doc/cells/mfab_rmux4_1.md.
