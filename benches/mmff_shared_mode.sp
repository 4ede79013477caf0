* four mfab_mmff_1 whose MA and MB each come from the QN of one mfab_cfglat_1 through 10 fF a cell
* Edge k of CLK comes at 2k ns, rising for odd k. The modes run 00, 01, 10
* and 11 for four edges each, written into the latches between D's change
* and the next edge. D changes 1 ns after each edge.
.param slew = 50p
Vsupply vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {2n - slew / 2} {slew} {slew} {2n - slew} 4n)
Vd d 0 pwl(0 {vdd} 2.9n {vdd} 3.1n 0 4.9n 0 5.1n {vdd} 6.9n {vdd} 7.1n 0
+ 8.9n 0 9.1n {vdd} 10.9n {vdd} 11.1n 0 14.9n 0 15.1n {vdd} 20.9n {vdd} 21.1n 0
+ 24.9n 0 25.1n {vdd} 26.9n {vdd} 27.1n 0 28.9n 0 29.1n {vdd} 30.9n {vdd} 31.1n 0)
* The latches are written in the first nanosecond and again by a G pulse
* 0.2 ns after D's change.
* Each mode pin is its latch's QN, so D carries the inverse of the mode.
Vma_d ma_d 0 pwl(0 {vdd} 17.15n {vdd} 17.25n 0)
Vmb_d mb_d 0 pwl(0 {vdd} 9.15n {vdd} 9.25n 0 17.15n 0 17.25n {vdd} 25.15n {vdd} 25.25n 0)
Vmode_g mode_g 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 9.25n 0 9.3n {vdd} 9.55n {vdd} 9.6n 0
+ 17.25n 0 17.3n {vdd} 17.55n {vdd} 17.6n 0 25.25n 0 25.3n {vdd} 25.55n {vdd} 25.6n 0)
Xma ma_d mode_g ma_q ma vdd 0 mfab_cfglat_1
Xmb mb_d mode_g mb_q mb vdd 0 mfab_cfglat_1
Cma ma 0 40f
Cmb mb 0 40f
Xff0 d clk ma mb q0 vdd 0 mfab_mmff_1
Xff1 d clk ma mb q1 vdd 0 mfab_mmff_1
Xff2 d clk ma mb q2 vdd 0 mfab_mmff_1
Xff3 d clk ma mb q3 vdd 0 mfab_mmff_1
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f

.control
tran 5p 34n
meas tran supply find v(vdd) at=1n
* expected Q before edge k + 1, for k = 1 to 16
compose expect values 1 0 1 0 1 1 0 0 0 1 1 0 0 0 0 0
let capture_shared = 1
let k = 1
while k le 16
  let index = k - 1
  let at = k * 2e-9 + 1.9e-9
  meas tran level_0 find v(q0) at=$&at
  meas tran level_1 find v(q1) at=$&at
  meas tran level_2 find v(q2) at=$&at
  meas tran level_3 find v(q3) at=$&at
  let high = 0.9 * supply
  let low = 0.1 * supply
  if expect[index] eq 1
    let capture_shared = capture_shared * (level_0 gt high) * (level_1 gt high) * (level_2 gt high) * (level_3 gt high)
  else
    let capture_shared = capture_shared * (level_0 lt low) * (level_1 lt low) * (level_2 lt low) * (level_3 lt low)
  end
  let k = k + 1
end
* pulse depth of the last cell in mode 00, after edges 2 to 4, as in mmff_pulse
let depth_rise_shared = -1
let depth_fall_shared = -1
let edge = 2
while edge le 4
  let from = edge * 2e-9
  let to = from + 1e-9
  let ahead = from - 0.1e-9
  meas tran lowest_pulse min v(xff3.pulse_n) from=$&from to=$&to
  meas tran before find v(xff3.pulse_n) at=$&ahead
  let depth = lowest_pulse / supply
  if before lt 0.9 * supply
    let depth = 1
  end
  if edge eq 3
    if depth gt depth_rise_shared
      let depth_rise_shared = depth
    end
  else
    if depth gt depth_fall_shared
      let depth_fall_shared = depth
    end
  end
  let edge = edge + 1
end
echo "capture_shared = $&capture_shared"
echo "depth_rise_shared = $&depth_rise_shared"
echo "depth_fall_shared = $&depth_fall_shared"
.endc
.end
