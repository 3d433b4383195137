kolra load steps
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* 10 ua to 1 ma and back with 5 us edges
ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 pwl(0 0.01 3u 0.01 8u 1 14u 1 19u 0.01 24u 0.01)

* regulation at 10 ua. vmid starts 30 mv over its trip point, so that the first grant of soft
* start comes after the settle window, where its step at 3.6 v would still be fading
* the ldo's amplifier output and lag node float while ldo_en is low, so they start from their
* operating points at each corner, with the process told by the kit's oxide thickness
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.933 : (sw_tox_lv_corner < 4.1e-9 ? 0.625 : 0.783)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.093 : (sw_tox_lv_corner < 4.1e-9 ? 0.871 : 0.969)) - 0.035 * (vdd18 - 1.8)}
.ic v(xdut.vmid)=1.49 v(vout)=1.2 v(xdut.xstage.ct)=1.49 v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}

.control
save vout vdd18 xdut.gclk xdut.ldo_en xdut.xldo.ea
tran 1n 24u

* settle check ahead of the steps
meas tran ea_begin find v(xdut.xldo.ea) at=0
meas tran ea_enabled find v(xdut.xldo.ea) when v(xdut.ldo_en)=0.9 rise=1
let ea_shift = 1000 * (ea_enabled - ea_begin)
echo "ea_shift_mv = $&ea_shift"
meas tran vout_early avg v(vout) from=1.5u to=2.25u
meas tran vout_late avg v(vout) from=2.25u to=3u
let drift = 1000 * abs(vout_late - vout_early)
echo "vout_drift_mv = $&drift"

meas tran vout_high max v(vout) from=3u to=24u
meas tran vout_low min v(vout) from=3u to=24u
let error = 1000 * max(vout_high - 1.2, 1.2 - vout_low)
echo "vout_error_mv = $&error"

* a grant holds gclk high for half a clock
meas tran gclk_area integ v(xdut.gclk) from=19u to=24u
meas tran rail find v(vdd18) at=19u
let duty = 2 * gclk_area / (rail * 5u)
echo "grant_duty_10u = $&duty"
.endc
.end
