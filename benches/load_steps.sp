kolra load steps
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* 10 ua to 1 ma and back with 5 us edges
ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 pwl(0 0.01 3u 0.01 8u 1 14u 1 19u 0.01 24u 0.01)

.ic v(xdut.vmid)=1.47 v(vout)=1.2 v(xdut.xstage.ct)=1.47 v(xdut.xstage.cb)=0

.control
save vout vdd18 xdut.gclk
tran 1n 24u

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
