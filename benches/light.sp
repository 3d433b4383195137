kolra efficiency at light load
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

.param iload=10u
ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 {1000 * iload}

* the window runs from a fall of vmid through a level 30% of a grant's step over the trip point
* to a later one, between grants, so the energy stored in vmid cancels exactly whatever the
* rate at which each grant was asked. at 10 ua it holds one burst period after the first grant,
* at 100 ua four, after the pattern has settled. a grant carries more charge at a higher vin,
* and the run is stretched with it
.param light = {iload < 30u}
.param level = {1.4634 + 0.3 * 0.41 * (vdd - 2.92)}
.param vmid_start = {light ? level - 0.01 : 1.47}
.param first_crossing = {light ? 1 : 2}
.param periods = {light ? 1 : 4}
.param stretch = {max(1, (vdd - 2.92) / 0.38)}
.param stop_time = {light ? 12u + 32u * stretch : 4u + 14u * stretch}
.csparam level = {level}
.csparam first_crossing = {first_crossing}
.csparam periods = {periods}
.csparam stop_time = {stop_time}

* regulation at 10 ua
* the ldo's amplifier output and lag node float while ldo_en is low, so they start from their
* operating points at each corner, with the process told by the kit's oxide thickness
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.933 : (sw_tox_lv_corner < 4.1e-9 ? 0.625 : 0.783)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.093 : (sw_tox_lv_corner < 4.1e-9 ? 0.871 : 0.969)) - 0.035 * (vdd18 - 1.8)}
.ic v(xdut.vmid)={vmid_start} v(vout)=1.2 v(xdut.xstage.ct)={vmid_start} v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}

.control
save vout vin vdd18 vddd xdut.vmid xdut.cclk i(vin) i(vdd18) i(vddd) i(vsense)
tran 1n $&stop_time

* whole burst periods
let last_crossing = first_crossing + periods
meas tran start when v(xdut.vmid)=$&level fall=$&first_crossing
meas tran stop when v(xdut.vmid)=$&level fall=$&last_crossing
let span = stop - start
let period = 1e6 * span / periods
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
