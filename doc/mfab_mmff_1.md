# mfab_mmff_1

mfab_mmff_1 is the multi-mode pulse-triggered flip-flop of the library, after section 2 of *A Low Complexity Multi-Mode Flip-Flop Design*, re-sized for sg13_lv devices at 1.2 V. A six-transistor pass-transistor generator makes a negative pulse on `pulse_n` at the clock edges that the mode pins enable, two inverters turn it into P and PB, and a transmission-gate latch with a clocked feedback inverter stores D while P is high.

| pin | direction | function |
|---|---|---|
| D | input | data |
| CLK | input | clock |
| MA | input | active low, enables capture on the rising edge of CLK |
| MB | input | active low, enables capture on the falling edge of CLK |
| Q | output | stored data |

| MA | MB | capture |
|---|---|---|
| 0 | 0 | both edges |
| 0 | 1 | rising edge |
| 1 | 0 | falling edge |
| 1 | 1 | none, Q holds |

MA and MB are configuration bits and must be static while CLK runs.

## Circuit

The clock chain is four inverters, CLK to ckb, ck, ckbd and ckd. The rising half of the generator is P1 and N1, gated by CLK, and N2, gated by ckbd, whose source is `ma_sink`. The falling half is P2 and N3, gated by ckb, and N4, gated by ckd, whose source is `mb_sink`. Each half discharges `pulse_n` for three inverter delays after its edge, and the two halves share `pulse_n` as a wire-AND. CK and CKBD of the chain take 0.26 um gates, which stretches both windows alike, because with 0.13 um gates there, and 0.13 um pull-ups, the falling pulse at tt left P at 0.76 V and the latch did not switch.

In the reference circuit the sources of N2 and N4 are the mode pins themselves, so a pin would sink the whole pulse current. Here each mode pin drives a minimum inverter and a sink stage with a 0.72 um NMOS, and the sink stage carries the current. A pin is gate load only, so one configuration latch can set the mode of many flip-flops.

| device | function | W (um) | L (um) |
|---|---|---|---|
| MN1 to MN4 | pulse generator discharge | 0.72 | 0.13 |
| MP1, MP2 | pulse generator pull-ups | 0.30 | 0.18 |
| MN_MASINK, MN_MBSINK | mode sink stages | 0.72 | 0.13 |
| MP_CK, MN_CK, MP_CKBD, MN_CKBD | clock chain, window length | 0.30 | 0.26 |
| MP_HOLDA/B, MN_HOLDA/B | clocked feedback | 0.30 | 0.26 |
| MP_CKB, MP_P, MP_Q | PMOS of first clock stage, P driver and Q driver | 0.45 | 0.13 |
| all others | | 0.30 | 0.13 |

Every device is one finger of at least 0.30 um, the narrowest that holds a contact with its Cnt.c enclosure. The schematic is cells/mfab_mmff_1/mfab_mmff_1.sch and holds these sizes.

## Layout

The cell is 28 sites (13.44 um, 45.16 um2), exactly the area limit of the specification, against 52.62 um2 for sg13g2_dfrbp_1. The layout script places 19 gate columns in diffusion strips with layout/strips.rb, NMOS on the bottom of its window and PMOS on the top, and reads every size from the CDL. The series pairs N1 and N2, N3 and N4 and the two feedback stacks share uncontacted nodes.

Wiring uses five horizontal Metal1 levels on Metal1 tracks 2 to 6 between the diffusions, and every node has one contact at its rail side, so Metal1 passes over the devices. A node joins its NMOS and PMOS contacts in Metal1 where no other wire crosses it, and through a vertical Metal2 jumper where one does. The pass gates of the latch cross over: the NMOS of one column and the PMOS of the next take P, and the other two take PB, on levels two apart. Metal2 inside the cell is in the LEF as OBS, so the router reaches across the cell on Metal3 and above. A jumper's end turns its Metal2 enclosure sideways, so it keeps 0.21 um from the Metal2 of the via stacks that pdngen drops on the rails, which do not look at cell obstructions.

The pins are Metal1 with a Via1 landing on tracks 3 or 4: MA at (0.72, 1.68), CLK at (2.64, 1.26), MB at (7.44, 1.26), D at (9.84, 1.68) and Q at (12.72, 1.68). A router's Metal2 wire along each of these tracks keeps M2.b (0.21) from the cell's Metal2, which the landing check tests, and the jumper of mb_n stands 0.02 um right of its node to make room for MB. `pulse_n` is labelled in the top cell, so the benches can probe it under a layout fault.

## Power-up

MA and MB take their configuration latches' QN, so a configuration cleared to zeros puts the flip-flop in mode 11, where it makes no pulses and holds Q. A cleared mode 00 would cost about 84 fJ a flip-flop a cycle while the fabric is unconfigured (*mfab cell library and sizing loop*, section 4). The fabric is cleared before any clock runs: every configuration strobe G goes high with every data line low, so every latch clears in one G pulse (*mfab_cfglat_1*, section Power-up). The bench `cfg_clear` clears the mode latches from either stored value with one pulse of the Liberty's minimum G width and checks that the flip-flop then holds Q through four clock edges with D changing, at tt and ss.

## Benches

Both benches drive MA and MB from the QN of an extracted mfab_cfglat_1 through 10 fF, written while its G is high at the start of the run (and again where mode 11 changes), as a configuration latch drives them in use. mmff_shared_mode drives the mode pins of four cells from one latch each through 40 fF.

- mmff_modes runs four flip-flops, one per mode, through 16 clock edges 2 ns apart with data changing between edges. Each figure is 1 when Q is within 10% of the expected rail before every edge. Mode 11 loads a 1 and later a 0 in mode 00 and then holds each through edges with the other value on D. The 2 ns spacing leaves room for the pulse at ss, which is about 0.45 ns wide in the waveform of the mmff_modes run at ss. The toggle rate is measured by its own bench, not here.
- mmff_pulse prints the lowest `pulse_n` over VDD after three rising and three falling edges in mode 00, the shallowest of each, for the latch drive and for a copy with MA and MB on ground.

| figure | tt | ss | limit |
|---|---|---|---|
| capture_00, capture_01, capture_10, hold_11 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1 |
| depth_rise, latch drive | 0.102 | 0.101 | at most 0.5 |
| depth_fall, latch drive | 0.111 | 0.114 | at most 0.5 |
| depth_rise, ideal drive | 0.102 | 0.101 | |
| depth_fall, ideal drive | 0.111 | 0.114 | |

The figures come from `signoff run signoff/mfab.toml` on the extracted netlists, run on 2026-12-20 with the latch's Q as the drive (the depths are those of the earlier inverter drive to 0.0001 of VDD). The latch drive and the ideal drive agree to 0.0001 of VDD, because the mode pins carry no pulse current. With the latch's QN as the drive, `signoff sim signoff/mfab.toml` of mmff_modes, mmff_pulse and mmff_shared_mode on 2026-12-21 gave the same captures and depths of 0.102 and 0.111 at tt and 0.101 and 0.114 at ss.

## Open points

- The pulse at ss is about 0.45 ns wide (seen in the waveform of the mmff_modes run at ss), and the cell holds its data longer than its own CLK-to-Q delay at every corner. In the review of these changes the latest change still captured came 540 ps after a rising edge at ss against a CLK-to-Q of 498 ps, and 700 ps after a falling edge against 718 ps. A Q wired straight to the D of another mfab_mmff_1 therefore races through, and such a path needs delay between the cells. The block STA fails on negative hold slack.
- Liberty comes from char/sequential.tcl (see the characterisation note), and the Verilog model from char/verilog.tcl. doc/cells/mfab_mmff_1.md sets its timing beside sg13g2_dfrbp_1.
- The bench `mmff_cross` (benches/mmff_cross.tcl, a command bench in signoff with corners of its own) runs the capture and hold check of mmff_modes on the extracted cells at sf and fs, each at 1.08 and 1.32 V and at -40 and 125 C. In `signoff sim signoff/mfab.toml mmff_cross` on 2026-12-21 every mode captured and mode 11 held at seven points, and mode 10 did not capture at sf, 1.08 V, -40 C, as the plan's study found (*mfab cell library and sizing loop*, section 6). With device mismatch the falling edge was also seen to miss at ss, 1.08 V, -40 C. The locked row mmff_capture_cross stays pending until the sizing loop fixes it; the cell is not resized before. signoff runs the command once for each of its two corners although the bench says no_corners, so the eight points run twice in CI.
