kolra steady state at 1 ma
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* light load through soft start, then 1 ma
ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 pwl(0 0.01 2.4u 0.01 2.9u 1)

* regulation at 10 ua
* the ldo's amplifier output and lag node float while ldo_en is low, so they start from their
* operating points at each corner, with the process told by the kit's oxide thickness
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.933 : (sw_tox_lv_corner < 4.1e-9 ? 0.625 : 0.783)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.093 : (sw_tox_lv_corner < 4.1e-9 ? 0.871 : 0.969)) - 0.035 * (vdd18 - 1.8)}
.ic v(xdut.vmid)=1.47 v(vout)=1.2 v(xdut.xstage.ct)=1.47 v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}

.control
save vout vin vdd18 vddd xdut.vmid xdut.gclk xdut.req i(vin) i(vdd18) i(vddd) i(vsense)
tran 1n 14u

* window between grants, so the stage's stored charge cancels. it starts 5 us after the
* load has reached 1 ma, once the loop has settled from the step
meas tran start when v(xdut.gclk)=0.9 rise=1 td=8u
meas tran stop when v(xdut.gclk)=0.9 rise=last
let span = stop - start

meas tran vout_high max v(vout) from=$&start to=$&stop
meas tran vout_low min v(vout) from=$&start to=$&stop
meas tran vout_mean avg v(vout) from=$&start to=$&stop
let ripple = 1000 * (vout_high - vout_low)
echo "ripple_mv = $&ripple"

* the two halves of the window agree once the loop has settled
let middle = (start + stop) / 2
meas tran vout_first avg v(vout) from=$&start to=$&middle
meas tran vout_second avg v(vout) from=$&middle to=$&stop
let drift = 1000 * abs(vout_second - vout_first)
echo "vout_drift_mv = $&drift"

meas tran load_mean avg i(vsense) from=$&start to=$&stop
let load = 1000 * load_mean
echo "load_ma = $&load"

let pin = -v(vin) * i(vin) - v(vdd18) * i(vdd18)
let pout = v(vout) * i(vsense)
let pctrl = -v(vddd) * i(vddd)
meas tran ein integ pin from=$&start to=$&stop
meas tran eout integ pout from=$&start to=$&stop
meas tran ectrl integ pctrl from=$&start to=$&stop
let efficiency = 100 * eout / ein
let controller = 1e6 * ectrl / span
echo "efficiency_pct = $&efficiency"
echo "controller_uw = $&controller"

meas tran vmid_trough min v(xdut.vmid) from=$&start to=$&stop
echo "vmid_trough_v = $&vmid_trough"

* a request appears after a falling edge and is served at the next rising one. at 3.0 v the
* stage is granted every clock, so the request never falls and there is no latency to print
let asked = 0
let served = 0
meas tran asked when v(xdut.req)=0.9 rise=1 td=$&start
meas tran served when v(xdut.gclk)=0.9 rise=1 td=$&asked
if asked > 0
  let latency = (served - asked) / 66.67n
  echo "grant_latency_clocks = $&latency"
end
.endc
.end
