ldo rejection, output step and dropout
.param iload=1m
.param vmid_dc={vdd < 3.15 ? 1.40 : 1.42}
.param vstep=0.35

* intermediate rail
vstage stage 0 dc {vmid_dc} ac 1 pulse({vmid_dc} {vmid_dc+vstep} 20u 5n 5n 15u 1)
rstage stage vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

* reference, bias rail and enable
vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
ren vdd18 en 1k

xdut vmid vref vdd18 en vout 0 ldo
bload vout 0 i={iload}*min(1,max(v(vout),0)/0.1)

.control
save vmid vout
ac dec 20 1k 100Meg
let rej = db(v(vmid)/v(vout))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1m_db find rej at=1Meg
meas ac psrr_2m_db find rej at=2Meg
meas ac psrr_8m_db find rej at=8Meg
meas ac psrr_min_db min rej from=1Meg to=8Meg
wrdata rejection.txt rej

tran 1n 40u
meas tran vout_rest avg v(vout) from=15u to=19.9u
let dev = abs(v(vout)-vout_rest)
meas tran step_mv_v max dev from=19.9u to=40u
let step_mv = step_mv_v*1000
echo "step_mv = $&step_mv"

* dropout: vmid less vout where vout has fallen 1 % from regulation
dc vstage 1.5 1.1 -0.001
meas dc vout_reg find v(vout) at=1.5
let vout_drop = 0.99*vout_reg
meas dc vmid_drop find v(vmid) when v(vout)=vout_drop
meas dc vout_at find v(vout) when v(vout)=vout_drop
let dropout_mv = (vmid_drop-vout_at)*1000
echo "dropout_mv = $&dropout_mv"
.endc
.end
