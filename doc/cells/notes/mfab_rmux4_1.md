## Data inputs

A selected data input of mfab_rmux4_1 drives the mux node through its transmission gate, so its capacitance holds the diffusion of all four transmission gates and the gate of the restoring inverter. The data inputs of sg13g2_mux4_1 drive gates only, and the select pins carry that cell's decoding instead.

The driver of the selected data input charges the mux node, so that charge does not come from VDD and the energy of the data arc leaves it out. It appears in the input capacitance of A0 to A3 instead, to be paid by the cell that drives them.

## Select complements

The mux makes the complement of each select with an inverter of its own. Each select can instead come as a pair from one mfab_cfglat_1, S from Q and its complement from QN. We compare the two forms at tile level, for one mux with the four configuration latches that set its selects.

Sites are counted as in section 2 of the plan. A diffusion strip of k gates is 0.30 + 0.51 k um long, strips are 0.21 um apart, the cell keeps 0.105 um at each side edge and a site is 0.48 um wide. Every signal pin also needs a Metal2 landing column of its own, one per site, so a cell is at least as many sites wide as it has signal pins. The NMOS row sets the strip count, and the PMOS row has the same devices in the same strips.

| | complements inside (as drawn) | complements from QN |
|---|--:|--:|
| NMOS gates | 10 | 6 |
| NMOS strips of two gates | 5 | 3 |
| strip width (um) | 7.65 | 4.59 |
| sites for the strips | 16 | 10 |
| signal pins | 9 | 13 |
| sites for the landing columns | 9 | 13 |
| mux sites | 16 | 13 |

With the complements taken from QN, the mux loses its four select inverters and with them two of its five NMOS strips (and two of its five PMOS strips). The strips alone would then fit in 10 sites, but the four complement pins bring the signal pins to 13 (A0 to A3, S0 to S3, their four complements and Y), and 13 landing columns need 13 sites. The pins set the width, and 13 sites is a lower bound until the cell is drawn.

| tile: one mux and four mfab_cfglat_1 | mux sites | latch sites | tile sites | width (um) | area (um2) |
|---|--:|--:|--:|--:|--:|
| complements inside (as drawn) | 16 | 4 x 11 | 60 | 28.80 | 96.77 |
| complements from QN | 13 | 4 x 11 | 57 | 27.36 | 91.93 |

The latch is counted at its drawn 11 sites in both forms. Taking the complements from QN saves 3 sites, 4.84 um2 or 5% of the tile.

The four QN pins, which drive nothing in the drawn form, would then carry four more gate loads, the 0.74 um PMOS gate of a transmission gate on each, with its wire. Each Q would lose the select inverter's input and keep only the NMOS gate.

A select change in the QN form moves four pins at once (S_i, S_i_N, S_j and S_j_N). signoff's logic check moves at most two pins at once, as section 4 of the plan notes (its arcs decks for this mux move a select and its partner, and no more), so it would never exercise a select change. That form would need its own bench driving all four pins together, and a legal expression that pairs each select with its complement. This comparison can move any number of pins in one step, but signoff's logic check would not cover the change.

The saving of 3 sites in 60 does not pay for four more pins to route in the tile and a select change that signoff does not check, so the mux keeps its complements inside.

## In a chain

A data input of mfab_rmux4_1 carries 8.8 fF against about 3 fF on sg13g2_mux4_1, so the fixed 7 fF load above flatters our mux. In a routing path each mux drives the next one's data input, so we also time each cell in a chain of five, each passing A0 and driving the next one's A0 plus 5 fF of wire, with a 0.06 ns ramp into the first. The figures are the mean over the middle three stages, each on a supply of its own: the delay from its input's to its output's half-way crossing, and the energy its supply delivers over a transition less its leakage. The rising transition's energy holds the charge of the next stage's input and the wire.

| corner | cell | delay per stage, output rising (ps) | output falling (ps) | energy per stage, rising (fJ) | falling (fJ) |
|---|---|--:|--:|--:|--:|
| tt | mfab_rmux4_1 | 179.9 | 163.1 | 21.79 | 10.75 |
| tt | sg13g2_mux4_1 | 184.6 | 210.1 | 23.95 | 12.00 |
| ss | mfab_rmux4_1 | 297.2 | 270.0 | 17.60 | 8.80 |
| ss | sg13g2_mux4_1 | 306.8 | 340.8 | 19.39 | 9.57 |

At tt our mux takes 0.97 of the kit's delay per stage with the output rising and 0.78 with it falling, 0.87 over both edges, and 0.90 of its energy over a rise and a fall; the plan gives 0.86 and 0.89 (*mfab cell library and sizing loop*, section 4). The figures come from `tclsh char/mux_chain.tcl -cell CELL -netlist build/extracted/CELL.spice -corner CORNER -slew 0.06 -work build/mux_chain/CELL/CORNER` for each cell and corner on 2026-12-21. As a second reading, our tt Liberty at 0.06 ns and the chain's load of 13.8 fF (A0's 8.82 fF and the wire), interpolated between 7 and 15 fF, gives 167.5 ps rising and 160.8 ps falling, 7.4% and 1.4% below the chain, and internal energies of 1.98 fJ rising and 10.81 fJ falling; with 19.87 fJ for charging 13.8 fF to 1.2 V the rise comes to 21.85 fJ, against 21.79 fJ and 10.75 fJ in the chain.
