ldo bias with no load
.param iload=0
.param vmid_dc={vdd < 3.15 ? 1.40 : 1.42}

vstage stage 0 {vmid_dc}
rstage stage vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
* enable after 2 us, so the output starts from below regulation
ven enable 0 pwl(0 0 2u 0 2.001u {vdd18})
ren enable en 1k

* the 2:1 stage draws half its output charge from vin, so each ua from vmid costs vin/2 uW
.csparam vin_share={vdd/2}

xdut vmid vref vdd18 en vout 0 ldo
vsense vout load 0
bload load 0 i={iload}*min(1,max(v(load),0)/0.1)

.control
save vout vdd18 i(vbias) i(vstage) i(vsense)
tran 10n 200u
meas tran ibias_avg avg i(vbias) from=150u to=200u
meas tran istage_avg avg i(vstage) from=150u to=200u
meas tran vout_idle avg v(vout) from=150u to=200u
meas tran vbias_avg avg v(vdd18) from=150u to=200u
meas tran iload_avg avg i(vsense) from=150u to=200u
let bias_vdd18_uw = -ibias_avg*vbias_avg*1e6
let bias_vmid_ua = (-istage_avg-iload_avg)*1e6
let vout_idle_mv = vout_idle*1000
let ldo_power_uw = bias_vdd18_uw + bias_vmid_ua*vin_share
echo "bias_vdd18_uw = $&bias_vdd18_uw"
echo "bias_vmid_ua = $&bias_vmid_ua"
echo "vout_idle_mv = $&vout_idle_mv"
echo "ldo_power_uw = $&ldo_power_uw"
.endc
.end
