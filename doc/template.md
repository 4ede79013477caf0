# Row template

Every mfab cell is drawn on a row 3.36 um high, which holds eight Metal1 tracks of 0.42 um. Rows are flipped about x on every other row, so the NWell and pSD bands of two rows merge across their common VDD rail and the NMOS of two rows face each other across VSS. Cell widths are whole sites. The layout scripts read the numbers below from template/template.rb, and the flow reads them from template/template.tcl.

The values started from section 1 of the plan (*mfab cell library and sizing loop*) as corrected by its design review. Drawing mfab_inv_1, mfab_tap and mfab_fill_1 moved the substrate tie's pSD (see Taps), and a review of the template as drawn narrowed the active windows by 0.01 at their outer edges and added GatPoly and supply Metal1 to the side-edge rule. Rules are named as in the kit's *SG13G2 Open Source Layout Rules*. Heights are y in um from the VSS edge of an unflipped row. The three cells pass signoff's drc, abutment, lvs and lef checks with these numbers (`signoff run signoff/mfab.toml`, run on 2026-12-20).

| item | value | set by |
|---|---|---|
| row height | 3.36 (8 tracks of 0.42) | NW.c and NW.d (0.31 each) leave 0.62 between NMOS and PMOS active, and pSD.i and pSD.j (0.30) are met at 0.31 |
| site | `mfab_site`, 0.48 x 3.36, CLASS CORE, SYMMETRY Y | Metal2 pitch of the kit's technology LEF |
| Metal1 rails | 0.30 wide, centred on the row edge (y = -0.15 to 0.15 and 3.21 to 3.51) | M1.b (0.18) towards inner wiring on tracks 1 and 7. At exactly 0.30 the rail is not wider than the M1.e threshold |
| Metal1 tracks | horizontal, pitch 0.42, offset 0, rails on tracks 0 and 8 | Metal1 pitch of the technology LEF |
| Metal2 tracks | vertical, pitch 0.48, offset 0.24 (one track over the centre of each site) | Metal2 pitch of the technology LEF |
| Metal3 and Metal4 tracks | Metal3 as Metal1, Metal4 as Metal2 | pitches of the technology LEF |
| pins | Metal1 only, each covering a Via1 landing at (0.24 + 0.48 i, 0.42 j) with j from 2 to 6 | V1.a (0.19), V1.c (0.01) and V1.c1 (0.05) around the landing, M1.b (0.18) to the rail |
| NWell band | full cell width, y = 1.36 to 3.67, 0.24 past both side edges | NW.c (0.31 to PMOS active at 1.67), NW.d (0.31 to NMOS active at 1.05) |
| pSD band | full cell width, y = 1.36 to 3.67, 0.08 past both side edges | pSD.c (0.18, met by 0.105 + 0.08 at a side edge), pSD.d (0.18, met by 0.31), pSD.i and pSD.j (0.30, met by 0.31) |
| NMOS active | between y = 0.31 and 1.05, widest single finger 0.74 | top edge NW.d, pSD.d and pSD.j. At the bottom edge a contact (Cnt.c) with its Metal1 end enclosure (M1.c1) keeps 0.18 to the VSS rail (M1.b) |
| PMOS active | between y = 1.67 and 3.05, widest single finger 1.38 | bottom edge NW.c and pSD.i, top edge as the NMOS bottom edge against the VDD rail |
| side edges | active at least 0.105 inside, GatPoly and every Metal1 but the rails at least 0.09 inside | Act.b (0.21), Gat.b (0.18) and M1.b (0.18) between abutted cells |
| gates | GatPoly 0.18 past active, no fixed poly grid | Gat.c. A contacted poly pitch is 0.51 (Cnt.f twice, a contact and a gate) and does not fit one site |

## Pins

A signal pin is Metal1 and covers at least one Via1 landing on a Metal2 track (x = 0.24 + 0.48 i) and on a Metal1 track from 2 to 6 (y = 0.42 j), with the Metal1 enclosure of V1.c on the sides and V1.c1 at the ends. Tracks 1 and 7 carry inner wiring only, because a Via1 pad on track 1 spans y = 0.315 to 0.525 and comes 0.165 from the rail against M1.b (0.18). A landing counts only if a 0.20 um Metal2 wire along its track, across the whole cell, keeps M2.b (0.21) from every Metal2 shape of the cell that is not the pin's own, because OpenROAD leaves a pin's Via1 vertically in Metal2 on its track. Signoff compares the LEF with the layout but does not judge this rule, so check/pin_landing.tcl reads every built LEF and fails a signal pin with no such landing on tracks 2 to 6.

mfab_inv_1 has A on x = 0.24 and Y on x = 1.20, each over tracks 2 to 6.

## Taps

Cells carry no ties. mfab_tap (2 sites) holds both ties and is placed by OpenROAD as tap and end cap with `tapcell -distance 18`, so every row starts and ends with a tap (LU.a and LU.b allow 20 um from any active to a tie).

| tie | active | implant | strap |
|---|---|---|---|
| NWell tie (N+) | x = 0.30 to 0.66, y = 1.80 to 2.60 | the tap's pSD band is cut 0.03 around it (pSD.d1), and NW.e (0.24) holds to the band edge at 1.36 | Metal1 to VDD |
| substrate tie (P+) | x = 0.30 to 0.66, y = 0.30 to 1.00 | own pSD at x = 0.16 to 0.80, y = 0.16 to 1.04 | Metal1 to VSS |

The plan placed the substrate tie's pSD 0.075 inside the side edges and above y = -0.12. That leaves 0.15 between two taps side by side and 0.30 between a tap and its mirror across VSS, where pSD.b asks for 0.31, and signoff's abutment check failed on it. The pSD now keeps 0.16 from both side edges and from the VSS edge, so two taps are 0.32 apart and a neighbour's NMOS (0.105 inside its edge) is 0.265 away against pSD.d (0.18). The pSD top edge keeps 0.32 to the band (pSD.b).

A tie centred on a rail does not work on this row. Under VDD it would lie under the flipped row's pSD band and become P+ in the NWell, and under VSS its pSD would come 0.12 from the flipped row's NMOS.

Where a row is cut by a blockage, two taps ending the segments exactly 2 sites apart leave 0.48 between their NWell overhangs against NW.b (0.62). Gaps of 1 or 3 sites pass, and the block flow fills every gap with mfab_fill_1, so only an unfilled cut row can show it.

## Power straps

A pin of mfab_inv_1 has one Metal2 landing column, so a Metal2 strap over that column leaves the pin unreachable, and the router shorts it to the rail (one violation in an OpenROAD 26Q2 detailed route of three abutted inverters under a 0.20 VDD strap, run in the review of the template as drawn, see the design review note). The block flow therefore keeps Metal2 and Metal3 straps off the rows and puts its straps on Metal4 and above, with via stacks landing on the followpin rails.

## Inner wiring

Cells wire inside in Metal1 and GatPoly, and may add vertical Metal2 jumpers where Metal1 alone has no way through, as mfab_mmff_1 does. Such Metal2 is OBS in the cell's LEF, so the router keeps clear of it. A jumper's Metal2 ends at least 0.355 um inside the row edge, which is half of a 0.29 um rail via pad plus M2.b (0.21), because pdngen drops a via stack on each rail under a strap and does not look at cell obstructions.

mfab_fill_1 holds only the rails and the full bands, because a routed row with gaps between cells breaks the bands against NW.b and pSD.b.
