* mfab_cfglat_1 latches cleared by one G pulse, then setting mfab_rmux4_1 and mfab_mmff_1
* Two copies of one configuration: in copy a every latch starts storing 0, in
* copy b every latch storing 1. Each copy has four select latches for one
* mux, S0 from its latch's QN and S1 to S3 from Q, and two mode latches for
* two flip-flops, MA and MB from QN through 10 fF. Every D is low, and one G
* pulse of the Liberty's minimum width (50% to 50%) clears every latch. The
* mux's data inputs stand apart, A0 high and the others low, and 1 us after
* the clear the bench reads the current from each mux's supply and data
* drivers. Y must follow A0 through a low pulse, as A0 alone selected makes
* it. After the clear the flip-flops, one storing each level, see four
* clock edges with D toggling between them.
* Trapezoidal integration rings for microseconds after A0's pulse and reads
* as about 1 uA through the mux's supply, so this bench integrates with gear.
.option method=gear
.param slew = 50p
* min_pulse_width of G in the committed Liberty at tt and at ss
.param g_width = {vdd > 1.14 ? 114.325p : 188.931p}
.param g_start = 2n
.param cleared_at = {g_start + g_width + slew + 2n}
.param current_at = {g_start + g_width + 1u}
.csparam g_start = {g_start}
.csparam cleared_at = {cleared_at}
.csparam current_at = {current_at}
Vsupply vdd 0 {vdd}

* STROBE AND DATA LINES
Vg g 0 pwl(0 0 {g_start - slew / 2} 0 {g_start + slew / 2} {vdd}
+ {g_start + g_width - slew / 2} {vdd} {g_start + g_width + slew / 2} 0)
Vzero zero 0 0

* CONFIGURATION, STARTING FROM 0 (a) AND 1 (b)
Xs0a zero g s0a_q s0a vdd 0 mfab_cfglat_1
Xs1a zero g s1a s1a_n vdd 0 mfab_cfglat_1
Xs2a zero g s2a s2a_n vdd 0 mfab_cfglat_1
Xs3a zero g s3a s3a_n vdd 0 mfab_cfglat_1
Xmaa zero g maa_q maa vdd 0 mfab_cfglat_1
Xmba zero g mba_q mba vdd 0 mfab_cfglat_1
Xs0b zero g s0b_q s0b vdd 0 mfab_cfglat_1
Xs1b zero g s1b s1b_n vdd 0 mfab_cfglat_1
Xs2b zero g s2b s2b_n vdd 0 mfab_cfglat_1
Xs3b zero g s3b s3b_n vdd 0 mfab_cfglat_1
Xmab zero g mab_q mab vdd 0 mfab_cfglat_1
Xmbb zero g mbb_q mbb vdd 0 mfab_cfglat_1
.ic v(xs0a.store)=0 v(xs1a.store)=0 v(xs2a.store)=0 v(xs3a.store)=0 v(xmaa.store)=0 v(xmba.store)=0
.ic v(xs0b.store)={vdd} v(xs1b.store)={vdd} v(xs2b.store)={vdd} v(xs3b.store)={vdd}
+ v(xmab.store)={vdd} v(xmbb.store)={vdd}
Cmaa maa 0 10f
Cmba mba 0 10f
Cmab mab 0 10f
Cmbb mbb 0 10f

* MUXES, DATA INPUTS APART, EACH ON A SUPPLY OF ITS OWN
Vmux_a vdd_mux_a 0 {vdd}
Vmux_b vdd_mux_b 0 {vdd}
Va0 a0 0 pwl(0 {vdd} {cleared_at + 20n} {vdd} {cleared_at + 20n + slew} 0 {cleared_at + 40n} 0
+ {cleared_at + 40n + slew} {vdd})
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Xmuxa a0 a1 a2 a3 s0a s1a s2a s3a ya vdd_mux_a 0 mfab_rmux4_1
Xmuxb a0 a1 a2 a3 s0b s1b s2b s3b yb vdd_mux_b 0 mfab_rmux4_1
Cya ya 0 5f
Cyb yb 0 5f

* FLIP-FLOPS
* Two a copy, one storing 0 and one storing 1. Edges come 4 ns apart from
* 4 ns after the clear. Each D stands at the level its flip-flop does not
* store at every edge and toggles to it and back between edges, so a
* capture on any edge moves Q.
Vclk clk 0 pulse(0 {vdd} {cleared_at + 4n} {slew} {slew} {4n - slew} 8n 2)
Vd_high d_high 0 pulse({vdd} 0 {cleared_at + 5.5n} {slew} {slew} 1n 4n 3)
Vd_low d_low 0 pulse(0 {vdd} {cleared_at + 5.5n} {slew} {slew} 1n 4n 3)
Xffa0 d_high clk maa mba qa0 vdd 0 mfab_mmff_1
Xffa1 d_low clk maa mba qa1 vdd 0 mfab_mmff_1
Xffb0 d_high clk mab mbb qb0 vdd 0 mfab_mmff_1
Xffb1 d_low clk mab mbb qb1 vdd 0 mfab_mmff_1
.ic v(xffa0.store)=0 v(xffb0.store)=0 v(xffa1.store)={vdd} v(xffb1.store)={vdd}
Cqa0 qa0 0 5f
Cqa1 qa1 0 5f
Cqb0 qb0 0 5f
Cqb1 qb1 0 5f

.control
let stop = current_at + 10e-9
tran 5p $&stop 0 1n
meas tran supply find v(vdd) at=1n

* CLEARED
* Each latch must stand at its starting value before the pulse, and end with
* Q below 10% and QN above 90% of the supply.
let before = g_start - 0.5e-9
let cleared = 1
foreach node xs0a.store xs1a.store xs2a.store xs3a.store xmaa.store xmba.store
  meas tran start_q find v($node) at=$&before
  if start_q gt 0.1 * supply
    let cleared = 0
  end
end
foreach node xs0b.store xs1b.store xs2b.store xs3b.store xmab.store xmbb.store
  meas tran start_q find v($node) at=$&before
  if start_q lt 0.9 * supply
    let cleared = 0
  end
end
foreach q s0a_q s1a s2a s3a maa_q mba_q s0b_q s1b s2b s3b mab_q mbb_q
  meas tran end_q find v($q) at=$&cleared_at
  if end_q gt 0.1 * supply
    let cleared = 0
  end
end
foreach qn s0a s1a_n s2a_n s3a_n maa mba s0b s1b_n s2b_n s3b_n mab mbb
  meas tran end_qn find v($qn) at=$&cleared_at
  if end_qn lt 0.9 * supply
    let cleared = 0
  end
end

* MUX CURRENT
* From each mux's supply and the data drivers, which serve both muxes, so
* the larger mux takes all of the drivers' current.
meas tran supply_a find i(vmux_a) at=$&current_at
meas tran supply_b find i(vmux_b) at=$&current_at
meas tran driver_0 find i(va0) at=$&current_at
meas tran driver_1 find i(va1) at=$&current_at
meas tran driver_2 find i(va2) at=$&current_at
meas tran driver_3 find i(va3) at=$&current_at
let drivers = abs(driver_0) + abs(driver_1) + abs(driver_2) + abs(driver_3)
let mux_na = abs(supply_a)
if abs(supply_b) gt mux_na
  let mux_na = abs(supply_b)
end
let mux_na = (mux_na + drivers) * 1e9

* MUXES ON A0
* A0 alone is high but for 20 ns after the flip-flops' edges, and Y must
* follow it both ways, which a floating mux node does not.
let mux_a0 = 1
let low_at = cleared_at + 30e-9
foreach y ya yb
  meas tran y_low find v($y) at=$&low_at
  meas tran y_high find v($y) at=$&current_at
  if y_low gt 0.1 * supply
    let mux_a0 = 0
  end
  if y_high lt 0.9 * supply
    let mux_a0 = 0
  end
end

* FLIP-FLOPS HOLD
* Q of each flip-flop stands within 10% of its stored rail before the first
* edge and 1 ns after each of four edges.
let ff_holds = 1
foreach q qa0 qb0
  let k = 0
  while k le 4
    let at = cleared_at + 3e-9 + k * 4e-9
    meas tran q_level find v($q) at=$&at
    if q_level gt 0.1 * supply
      let ff_holds = 0
    end
    let k = k + 1
  end
end
foreach q qa1 qb1
  let k = 0
  while k le 4
    let at = cleared_at + 3e-9 + k * 4e-9
    meas tran q_level find v($q) at=$&at
    if q_level lt 0.9 * supply
      let ff_holds = 0
    end
    let k = k + 1
  end
end

echo "cleared = $&cleared"
echo "mux_na = $&mux_na"
echo "mux_a0 = $&mux_a0"
echo "ff_holds = $&ff_holds"
.endc
.end
