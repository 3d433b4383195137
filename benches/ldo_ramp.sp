ldo load ramps
.param vmid_dc={vdd < 3.15 ? 1.45 : 1.47}

* intermediate rail held still, so only the load moves
vstage stage 0 {vmid_dc}
rstage stage vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
ren vdd18 en 1k

xdut vmid vref vdd18 en vout 0 ldo

* 1 ma to 10 ua and back with 5 us edges
vload load_ma 0 pwl(0 1 20u 1 25u 0.01 40u 0.01 45u 1 60u 1)
bload vout 0 i=1m*v(load_ma)*min(1,max(v(vout),0)/0.1)

.control
save vout
tran 5n 60u
meas tran rest avg v(vout) from=15u to=20u
meas tran high max v(vout) from=20u to=40u
meas tran low min v(vout) from=40u to=60u
let overshoot = 1000 * (high - rest)
let undershoot = 1000 * (rest - low)
echo "overshoot_mv = $&overshoot"
echo "undershoot_mv = $&undershoot"
.endc
.end
