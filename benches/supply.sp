* supply current of the cells with no logic
.param ramp = 1n
Vtap tap_vdd 0 pwl(0 0 {ramp} {vdd})
Vfill fill_vdd 0 pwl(0 0 {ramp} {vdd})
Xtap tap_vdd 0 mfab_tap
Xfill fill_vdd 0 mfab_fill_1

.control
tran 10p 5n
meas tran tap_current avg i(Vtap) from=3n to=5n
meas tran fill_current avg i(Vfill) from=3n to=5n
let tap_leak_pa = abs(tap_current) * 1e12
let fill_leak_pa = abs(fill_current) * 1e12
echo "tap_leak_pa = $&tap_leak_pa"
echo "fill_leak_pa = $&fill_leak_pa"
.endc
.end
