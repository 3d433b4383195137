kolra no-load power
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 0

* vmid starts just under the lower trip point, so the first grant comes at once
.ic v(xdut.vmid)=1.455 v(vout)=1.2 v(xdut.xstage.ct)=1.455 v(xdut.xstage.cb)=0

.control
save vin vdd18 vddd xdut.gclk i(vin) i(vdd18) i(vddd)
tran 1n 90u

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
.endc
.end
