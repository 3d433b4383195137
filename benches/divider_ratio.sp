divider ratio and current at the lower trip point

.param vmid=1.46

vdd18 vdd18 0 {vdd18}
vmid vmid 0 dc {vmid} ac 1
vref ref 0 1.2
rref ref inn 10k

* comparator evaluating, where its input capacitance is largest
vclk clk 0 0
xdiv vmid vfb 0 divider
xcmp clk vfb inn out vdd18 0 comparator
cout out 0 5f

.control
op
let ratio_dc = v(vfb) / v(vmid)
let current_ua = -i(vmid) * 1e6
echo "ratio_dc = $&ratio_dc"
echo "current_ua = $&current_ua"
set dc_ratio = $&ratio_dc
ac lin 1 1meg 1meg
let ratio_ac = mag(v(vfb))
let ratio_error_pct = abs(ratio_ac / $dc_ratio - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
