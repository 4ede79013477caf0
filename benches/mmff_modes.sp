* mfab_mmff_1 capture in the four modes, mode pins driven by the QN of mfab_cfglat_1 through 10 fF
* Edge k of CLK comes at 2k ns, rising for odd k. D changes half way between
* edges, so edge k sees the k-th value of the pattern below. The period is long
* enough for the slow corner's pulse of about 0.45 ns, as the bench checks
* the modes and not the toggle rate.
.param slew = 50p
Vsupply vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {2n - slew / 2} {slew} {slew} {2n - slew} 4n)
Vd d 0 pwl(0 {vdd} 2.9n {vdd} 3.1n 0 4.9n 0 5.1n {vdd} 6.9n {vdd} 7.1n 0
+ 10.9n 0 11.1n {vdd} 12.9n {vdd} 13.1n 0 14.9n 0 15.1n {vdd} 18.9n {vdd} 19.1n 0
+ 20.9n 0 21.1n {vdd} 22.9n {vdd} 23.1n 0 26.9n 0 27.1n {vdd} 28.9n {vdd} 29.1n 0
+ 30.9n 0 31.1n {vdd})

* MODE DRIVERS
* Each mode pin comes from the QN of a configuration latch, so a latch
* storing 0 sets its pin to 1 and a cleared pair sets mode 11. The latches
* are written while G is high in the first nanosecond. Mode 11 runs as 00
* for edges 1 and 10 only, to load a 1 and then a 0, so its latches are
* written again after edges 1, 9 and 10.
Vmode_g mode_g 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vzero zero 0 0
Vone one 0 {vdd}
Vmode11 mode11 0 pwl(0 {vdd} 2.9n {vdd} 3n 0 18.9n 0 19n {vdd} 20.9n {vdd} 21n 0)
Vmode11_g mode11_g 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.05n 0 3.1n {vdd} 3.35n {vdd} 3.4n 0
+ 19.05n 0 19.1n {vdd} 19.35n {vdd} 19.4n 0 21.05n 0 21.1n {vdd} 21.35n {vdd} 21.4n 0)
Xma00 one mode_g ma00_q ma00 vdd 0 mfab_cfglat_1
Xmb00 one mode_g mb00_q mb00 vdd 0 mfab_cfglat_1
Xma01 one mode_g ma01_q ma01 vdd 0 mfab_cfglat_1
Xmb01 zero mode_g mb01_q mb01 vdd 0 mfab_cfglat_1
Xma10 zero mode_g ma10_q ma10 vdd 0 mfab_cfglat_1
Xmb10 one mode_g mb10_q mb10 vdd 0 mfab_cfglat_1
Xma11 mode11 mode11_g ma11_q ma11 vdd 0 mfab_cfglat_1
Xmb11 mode11 mode11_g mb11_q mb11 vdd 0 mfab_cfglat_1
Cma00 ma00 0 10f
Cmb00 mb00 0 10f
Cma01 ma01 0 10f
Cmb01 mb01 0 10f
Cma10 ma10 0 10f
Cmb10 mb10 0 10f
Cma11 ma11 0 10f
Cmb11 mb11 0 10f

* FLIP-FLOPS
Xff00 d clk ma00 mb00 q00 vdd 0 mfab_mmff_1
Xff01 d clk ma01 mb01 q01 vdd 0 mfab_mmff_1
Xff10 d clk ma10 mb10 q10 vdd 0 mfab_mmff_1
Xff11 d clk ma11 mb11 q11 vdd 0 mfab_mmff_1
Cq00 q00 0 5f
Cq01 q01 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f

.control
tran 5p 34n
meas tran supply find v(vdd) at=1n
* expected Q before edge k + 1, for k = 1 to 16; -1 is not judged
compose d_pattern values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
compose expect_00 values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
compose expect_01 values 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
compose expect_10 values -1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1
compose expect_11 values 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0
let capture_00 = 1
let capture_01 = 1
let capture_10 = 1
let hold_11 = 1
let k = 1
while k le 16
  let index = k - 1
  let at = k * 2e-9 + 1.9e-9
  meas tran level_00 find v(q00) at=$&at
  meas tran level_01 find v(q01) at=$&at
  meas tran level_10 find v(q10) at=$&at
  meas tran level_11 find v(q11) at=$&at
  * a 1 is above 90% of the supply and a 0 below 10%
  let high_00 = level_00 gt 0.9 * supply
  let low_00 = level_00 lt 0.1 * supply
  let high_01 = level_01 gt 0.9 * supply
  let low_01 = level_01 lt 0.1 * supply
  let high_10 = level_10 gt 0.9 * supply
  let low_10 = level_10 lt 0.1 * supply
  let high_11 = level_11 gt 0.9 * supply
  let low_11 = level_11 lt 0.1 * supply
  if expect_00[index] eq 1
    let capture_00 = capture_00 * high_00
  else
    let capture_00 = capture_00 * low_00
  end
  if expect_01[index] eq 1
    let capture_01 = capture_01 * high_01
  else
    let capture_01 = capture_01 * low_01
  end
  if expect_10[index] eq 1
    let capture_10 = capture_10 * high_10
  end
  if expect_10[index] eq 0
    let capture_10 = capture_10 * low_10
  end
  if expect_11[index] eq 1
    let hold_11 = hold_11 * high_11
  else
    let hold_11 = hold_11 * low_11
  end
  let k = k + 1
end
echo "capture_00 = $&capture_00"
echo "capture_01 = $&capture_01"
echo "capture_10 = $&capture_10"
echo "hold_11 = $&hold_11"
.endc
.end
