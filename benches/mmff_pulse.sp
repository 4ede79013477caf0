* mfab_mmff_1 pulse depth on each clock edge in mode 00
* One flip-flop has its mode pins driven by the QN of mfab_cfglat_1 through 10 fF, and
* a second one has them on ideal sources for comparison. D toggles so that the latch switches on every pulse.
.param slew = 50p
Vsupply vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {2n - slew / 2} {slew} {slew} {2n - slew} 4n)
Vd d 0 pulse(0 {vdd} {3n - slew / 2} {slew} {slew} {2n - slew} 4n)
* both latches are written high in the first nanosecond, and their QN sets
* MA and MB low
Vmode_g mode_g 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vone one 0 {vdd}
Xma one mode_g ma_q ma vdd 0 mfab_cfglat_1
Xmb one mode_g mb_q mb vdd 0 mfab_cfglat_1
Cma ma 0 10f
Cmb mb 0 10f
Xff d clk ma mb q vdd 0 mfab_mmff_1
Xideal d clk 0 0 q_ideal vdd 0 mfab_mmff_1
Cq q 0 5f
Cq_ideal q_ideal 0 5f

.control
tran 2p 18n
meas tran supply find v(vdd) at=1n
* lowest pulse_n in the 1 ns after each of three rising and three falling edges
let depth_rise = -1
let depth_fall = -1
let depth_rise_ideal = -1
let depth_fall_ideal = -1
let edge = 1
while edge le 6
  let from = (edge + 2) * 2e-9
  let to = from + 1e-9
  let ahead = from - 0.1e-9
  meas tran lowest min v(xff.pulse_n) from=$&from to=$&to
  meas tran lowest_ideal min v(xideal.pulse_n) from=$&from to=$&to
  meas tran before find v(xff.pulse_n) at=$&ahead
  meas tran before_ideal find v(xideal.pulse_n) at=$&ahead
  * An edge makes a pulse only if pulse_n stood high before it. A node that
  * is already low counts as no pulse at all, so its depth is 1.
  let depth = lowest / supply
  let depth_ideal = lowest_ideal / supply
  if before lt 0.9 * supply
    let depth = 1
  end
  if before_ideal lt 0.9 * supply
    let depth_ideal = 1
  end
  * the worst edge is the shallowest pulse
  if edge eq 1 or edge eq 3 or edge eq 5
    if depth gt depth_rise
      let depth_rise = depth
    end
    if depth_ideal gt depth_rise_ideal
      let depth_rise_ideal = depth_ideal
    end
  else
    if depth gt depth_fall
      let depth_fall = depth
    end
    if depth_ideal gt depth_fall_ideal
      let depth_fall_ideal = depth_ideal
    end
  end
  let edge = edge + 1
end
echo "depth_rise = $&depth_rise"
echo "depth_fall = $&depth_fall"
echo "depth_rise_ideal = $&depth_rise_ideal"
echo "depth_fall_ideal = $&depth_fall_ideal"
.endc
.end
