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

## Select complements

Taking the complements from the latches' QN pins instead would save 3 sites in a tile of one mux and four latches (57 against 60 sites), at the cost of four more pins and a select change that moves four pins at once. The study is in doc/cells/mfab_rmux4_1.md, and the mux keeps its complements inside.

The characterisation of its select arcs, which move a select together with the one it takes over from, is in the characterisation note, and the comparison with sg13g2_mux4_1 in doc/cells/mfab_rmux4_1.md.
