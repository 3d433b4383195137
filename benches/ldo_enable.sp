ldo disabled state and re-enable at light load
.param vmid_dc={vdd < 3.15 ? 1.45 : 1.47}

vstage stage 0 {vmid_dc}
vhold raised stage 0
rstage raised vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}

* on from 1 us, then off for 2 us and later for 20 us
ven enable 0 pwl(0 0 1u 0 1.001u {vdd18} 40u {vdd18} 40.001u 0 42u 0 42.001u {vdd18} 60u {vdd18} 60.001u 0 80u 0 80.001u {vdd18})
ren enable en 1k

xdut vmid vref vdd18 en vout 0 ldo

* 10 ua once switched in
vswitch load_on 0 0
bload vout 0 i=10u*v(load_on)*min(1,max(v(vout),0)/0.1)

.control
save vout vdd18 i(vbias)

* disabled with no load and vmid raised to about 1.8 v, where the pass device leaks most
alter vhold dc=0.35
op
let vout_disabled_mv = 1000 * v(vout)
let disabled_vdd18_ua = -1e6 * i(vbias)
echo "vout_disabled_mv = $&vout_disabled_mv"
echo "disabled_vdd18_ua = $&disabled_vdd18_ua"

alter vhold dc=0
alter vswitch dc=1
tran 5n 110u
meas tran peak_start max v(vout) from=1u to=40u
meas tran peak_short max v(vout) from=42u to=60u
meas tran peak_long max v(vout) from=80u to=110u
let startup_10u_mv = 1000 * (peak_start - 1.2)
let reenable_2us_mv = 1000 * (peak_short - 1.2)
let reenable_20us_mv = 1000 * (peak_long - 1.2)
echo "startup_10u_mv = $&startup_10u_mv"
echo "reenable_2us_mv = $&reenable_2us_mv"
echo "reenable_20us_mv = $&reenable_20us_mv"
.endc
.end
