kolra efficiency at light load
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

.param iload=10u
ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 {1000 * iload}

* at 10 ua vmid starts high enough that the controller reaches its slowest rate before the
* first request, so the window's two grants come at the same rate. at 100 ua a burst is a
* few clocks long and the window starts at the third grant, once the pattern repeats
.param light = {iload < 30u}
.param vmid_start = {light ? 1.53 : 1.47}
.param first_grant = {light ? 1 : 3}
.param grants = {light ? 1 : 2}
.param stop_time = {light ? 34u : 14u}
.csparam first_grant = {first_grant}
.csparam grants = {grants}
.csparam stop_time = {stop_time}

* regulation at 10 ua
* the ldo's amplifier output and lag node float while ldo_en is low, so they start from their
* operating points at each corner, with the process told by the kit's oxide thickness
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.938 : (sw_tox_lv_corner < 4.1e-9 ? 0.626 : 0.793)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.092 : (sw_tox_lv_corner < 4.1e-9 ? 0.868 : 0.971)) - 0.035 * (vdd18 - 1.8)}
.ic v(xdut.vmid)={vmid_start} v(vout)=1.2 v(xdut.xstage.ct)={vmid_start} v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}

.control
save vout vin vdd18 vddd xdut.gclk xdut.cclk i(vin) i(vdd18) i(vddd) i(vsense)
tran 1n $&stop_time

* from a grant to a later grant, so the energy stored in vmid and vout cancels
let last_grant = first_grant + grants
meas tran start when v(xdut.gclk)=0.9 rise=$&first_grant
meas tran stop when v(xdut.gclk)=0.9 rise=$&last_grant
let span = stop - start
let period = 1e6 * span / grants
echo "grant_period_us = $&period"

let pin = -v(vin) * i(vin) - v(vdd18) * i(vdd18)
let pvin = -v(vin) * i(vin)
let pvdd18 = -v(vdd18) * i(vdd18)
let pout = v(vout) * i(vsense)
let pctrl = -v(vddd) * i(vddd)
meas tran ein integ pin from=$&start to=$&stop
meas tran evin integ pvin from=$&start to=$&stop
meas tran evdd18 integ pvdd18 from=$&start to=$&stop
meas tran eout integ pout from=$&start to=$&stop
meas tran ectrl integ pctrl from=$&start to=$&stop
meas tran load_mean avg i(vsense) from=$&start to=$&stop
let efficiency = 100 * eout / ein
let vin_power = 1e6 * evin / span
let vdd18_power = 1e6 * evdd18 / span
let controller = 1e6 * ectrl / span
let load = 1e6 * load_mean
echo "efficiency_pct = $&efficiency"
echo "vin_uw = $&vin_power"
echo "vdd18_uw = $&vdd18_power"
echo "controller_uw = $&controller"
echo "load_ua = $&load"

* sampled clocks, each a pulse of half a clock on the comparator's clock
meas tran cclk_area integ v(xdut.cclk) from=$&start to=$&stop
meas tran rail find v(vdd18) at=$&start
let share = 2 * cclk_area / (rail * span)
echo "sampled_share = $&share"

meas tran vout_low min v(vout) from=$&start to=$&stop
meas tran vout_high max v(vout) from=$&start to=$&stop
let error = 1000 * max(vout_high - 1.2, 1.2 - vout_low)
echo "vout_error_mv = $&error"
.endc
.end
