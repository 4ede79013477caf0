# mfab_cfglat_1

mfab_cfglat_1 is the configuration latch of the fabric. It is transparent while G is high and holds while G is low, and its Q and QN set the selects of a routing mux or the mode pins of mfab_mmff_1.

| pin | direction | function |
|---|---|---|
| D | input | data, written while G is high |
| G | input | write enable, active high |
| Q | output | stored value |
| QN | output | complement of the stored value |
| VDD, VSS | supply | |

## Circuit

D reaches the storage node `store` through a transmission gate, whose complement `g_n` comes from an inverter on G. A forward inverter makes `store_n`, and a clocked inverter from `store_n` closes the loop while G is low, so the feedback is cut while the latch is written. Q is buffered from `store_n` and QN from `store`, each by an inverter of its own, so a load on one output does not reach the other or the loop. All 14 devices are sg13_lv at the minimum length. The output inverters match mfab_inv_1 (0.70 and 1.06 um).

An earlier drawing took QN from the forward inverter itself, in 12 devices and 9 sites. Q then slowed with the load on QN, which Liberty cannot describe, so QN got its own inverter (*Design review*, section Review of the configuration latch and routing mux).

## Layout

The cell is 11 sites (5.28 um, 17.74 um2), under the specification's limit of 14 sites and against 30.84 um2 for sg13g2_dlhq_1. The plan's aim of 8 sites does not fit: the 7 NMOS need three diffusion strips, 4.9 um with the side edges. The layout script places them with layout/strips.rb as [D MN_PASS store MN_FBB hold_n MN_FBA VSS MN_GN g_n], [store_n MN_FWD VSS MN_Q Q] and [VSS MN_QN QN], with the PMOS strips matching, and reads every size from the CDL. The pass gate and the feedback stack have split gates, G on one side and `g_n` on the other.

| pin | Via1 landing (um) |
|---|---|
| D | (0.24, 2.10) |
| G | (1.20, 1.26) |
| Q | (3.60, 2.10) |
| QN | (4.56, 1.26) and (5.04, 1.26) |

G's two Metal1 pieces are joined through the gate poly of MN_GN and MP_GN. `store`, `g_n` and `store_n` cross other wires on Metal2 jumpers, which are OBS in the LEF, and Q's jumper is part of its pin.

## Power-up

The latch powers up storing either value, so the fabric is cleared before any clock runs. Every strobe G goes high with every data line held low by a stiff driver, as in the bench `cfg_clear`, and every latch then clears at once in one G pulse of the Liberty's min_pulse_width. Behind a minimum kit buffer (sg13g2_buf_1) on D, a pulse of exactly this width was seen to leave a stored 1 at tt, so a clear pulse needs margin over min_pulse_width. What the cleared state means is set by which output drives which pin. S0 of every mfab_rmux4_1 takes its latch's QN and S1 to S3 take Q, so a cleared mux selects A0; MA and MB of every mfab_mmff_1 take their latches' QN, so a cleared flip-flop is in mode 11 and makes no pulses. mfab_reg and every bench that drives these pins from latches follow this.

The bench `cfg_clear` starts six latches from 0 and six from 1, each set driving the selects of one mux and the mode pins of one flip-flop, and clears them with one G pulse of 0.114 ns at tt and 0.189 ns at ss, 50% to 50%. In `signoff sim signoff/mfab.toml cfg_clear` on 2026-12-21 every latch cleared at both corners, each mux then followed A0 and drew 0.64 nA at tt and 4.6 nA at ss from its supply and data drivers, and each flip-flop held Q through four clock edges.

## Benches

The bench `cfg_hold` writes 0 and then 1 into the latch, whose QN and Q drive S0 and S1 of mfab_rmux4_1, and toggles the selected input 100 times each time at the mux's highest rate, with the routed load of mfab_reg on Y. Every mfab_mmff_1 bench drives MA and MB from this latch's QN through 10 fF (*mfab_mmff_1*, section Benches).

| figure | tt | ss | limit |
|---|---|---|---|
| flips | 0 | 0 | at most 0 |
| disturb, largest excursion of `store` over VDD | 0.0022 | 0.0030 | |
| y_level, worst level of Y at the end of a half period over VDD | 1.000 | 0.907 | at least 0.9 |

The figures come from `signoff sim signoff/mfab.toml cfg_hold` on the extracted cells, run on 2026-12-21 with QN on S0. Each output has its own inverter, so the data toggling on the mux's gate couples into `store` only through two gates, and the stored node moves by 0.3% of the supply at ss. tests/cfg_hold.test reads flips, disturb and y_level again from the waveforms of the same deck at ss.

The Liberty, its characterisation and the comparison with sg13g2_dlhq_1 are in the characterisation note and doc/cells/mfab_cfglat_1.md.
