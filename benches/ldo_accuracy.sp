ldo output level at 1 ma
.param iload=1m
.param vmid_dc={vdd < 3.15 ? 1.40 : 1.42}

vstage stage 0 {vmid_dc}
rstage stage vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
ren vdd18 en 1k

xdut vmid vref vdd18 en vout 0 ldo
bload vout 0 i={iload}*min(1,max(v(vout),0)/0.1)

.control
save vout
op
let vout_mv = 1000 * v(vout)
let vout_error_mv = abs(vout_mv - 1200)
echo "vout_mv = $&vout_mv"
echo "vout_error_mv = $&vout_error_mv"
.endc
.end
