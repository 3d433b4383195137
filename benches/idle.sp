kolra no-load power
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 0

* vmid starts about 5 mv over the lower trip point, so the first grant comes after soft start
* and after the ldo has recovered from the en-low start (its output pull-down takes about 9 mv
* in 150 ns). the ldo's amplifier output and lag node float while ldo_en is low, so they and
* vout start from their no-load operating points at each corner, with the process told by
* the kit's oxide thickness. an unloaded output above its level comes down only through the
* bleed of about 0.2 ua
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.867 : (sw_tox_lv_corner < 4.1e-9 ? 0.521 : 0.686)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.060 : (sw_tox_lv_corner < 4.1e-9 ? 0.847 : 0.938)) - 0.05 * (vdd18 - 1.8)}
.param vout_start = {sw_tox_lv_corner > 4.2e-9 ? 1.2006 : (sw_tox_lv_corner < 4.1e-9 ? 1.2060 : 1.2022)}
.ic v(xdut.vmid)=1.465 v(vout)={vout_start} v(xdut.xstage.ct)=1.465 v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}

.control
save vin vdd18 vddd vout xdut.gclk i(vin) i(vdd18) i(vddd)
tran 1n 160u

* one burst period, from the first grant to the first grant of the next burst
meas tran start when v(xdut.gclk)=0.9 rise=1
let later = start + 2u
meas tran stop when v(xdut.gclk)=0.9 rise=1 td=$&later
let span = stop - start

let pin = -v(vin) * i(vin) - v(vdd18) * i(vdd18)
let pctrl = -v(vddd) * i(vddd)
meas tran ein integ pin from=$&start to=$&stop
meas tran ectrl integ pctrl from=$&start to=$&stop
let power = 1e6 * ein / span
let controller = 1e6 * ectrl / span
let period = 1e6 * span
echo "power_uw = $&power"
echo "controller_uw = $&controller"
echo "burst_period_us = $&period"

* both ends of the period sit at the same point of the burst cycle
meas tran vout_start find v(vout) at=$&start
meas tran vout_stop find v(vout) at=$&stop
let drift = 1000 * abs(vout_stop - vout_start)
echo "vout_drift_mv = $&drift"
.endc
.end
