* mfab_cfglat_1 holding a select of mfab_rmux4_1 while the selected input toggles
* The latch's QN drives S0 and its Q drives S1, so the selects stay one-hot
* and a cleared latch selects A0. It stores 0 (A0 selected) and then 1 (A1
* selected), and each time the selected input toggles 100 times. The half
* period is the shortest in 10 ps steps in which Y still settled within 10%
* of its rail at ss (0.85 of the supply at 260 ps) when the latch's Q drove
* S0, which the bench prints as y_level. Y carries the routed
* d3 of mfab_reg, 1.22 fF of wire in its SPEF, and the 1.94 fF D pin of
* mfab_mmff_1.
.param slew = 50p
.param half = 270p
.param toggles = 100
.param first = 2n
.param second = {first + toggles * half + 2n}
.param y_load = 3.2f
.csparam half = {half}
.csparam toggles = {toggles}
.csparam first = {first}
.csparam second = {second}
Vsupply vdd 0 {vdd}

* WRITES
Vg g 0 pwl(0 {vdd} 1n {vdd} {1n + slew} 0 {second - 1n} 0 {second - 1n + slew} {vdd}
+ {second - 0.5n} {vdd} {second - 0.5n + slew} 0)
Vd d 0 pwl(0 0 1.5n 0 {1.5n + slew} {vdd})

* SELECTED INPUTS
Va0 a0 0 pulse(0 {vdd} {first} {slew} {slew} {half - slew} {2 * half} {toggles / 2})
Va1 a1 0 pulse(0 {vdd} {second} {slew} {slew} {half - slew} {2 * half} {toggles / 2})
Va2 a2 0 0
Va3 a3 0 0
Vs2 s2 0 0
Vs3 s3 0 0

Xlatch d g s1 s0 vdd 0 mfab_cfglat_1
Xmux a0 a1 a2 a3 s0 s1 s2 s3 y vdd 0 mfab_rmux4_1
Cy y 0 {y_load}

.control
let stop = second + toggles * half + 1e-9
tran 2p $&stop
meas tran supply find v(vdd) at=0.5n
let window = toggles * half
let first_end = first + window
let second_end = second + window
let last_from = first_end - 4 * half
let last_from_2 = second_end - 4 * half

* STORED NODE
meas tran high_zero max v(xlatch.store) from=$&first to=$&first_end
meas tran low_one min v(xlatch.store) from=$&second to=$&second_end
let flips = 0
if low_one lt supply / 2
  let flips = flips + 1
end
if high_zero gt supply / 2
  let flips = flips + 1
end
let disturb = (supply - low_one) / supply
if high_zero / supply gt disturb
  let disturb = high_zero / supply
end

* OUTPUT LEVEL AT THE END OF THE LAST HIGH AND LOW HALF PERIODS
let y_level = 1
let start = first
while start lt second + 1e-12
  let high_end = start + (toggles - 1) * half - 5e-12
  let low_end = start + (toggles - 2) * half - 5e-12
  meas tran y_high find v(y) at=$&high_end
  meas tran y_low find v(y) at=$&low_end
  if y_high / supply lt y_level
    let y_level = y_high / supply
  end
  if 1 - y_low / supply lt y_level
    let y_level = 1 - y_low / supply
  end
  let start = start + second - first
end

echo "flips = $&flips"
echo "disturb = $&disturb"
echo "y_level = $&y_level"
.endc
.end
