kolra start-up at 1 ma
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* enable at 0.5 us, off at 12 us, on again at 14 us
ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd18} 12u {vdd18} 12.001u 0 14u 0 14.001u {vdd18})
vload load_ma 0 1

.ic v(xdut.vmid)=0 v(vout)=0 v(xdut.xstage.ct)=0 v(xdut.xstage.cb)=0

.control
save vout xdut.vmid i(vin) ready
tran 1n 20u

* settled once vout stays within 3% of 1.2 v, and within 1% for the fine figure
let outside = abs(v(vout) - 1.2) gt 0.036
meas tran left_1 when outside=0.5 cross=last from=0.5u to=12u
let settle = 1e6 * (left_1 - 0.5u)
echo "settle_us = $&settle"
let outside_fine = abs(v(vout) - 1.2) gt 0.012
meas tran left_fine when outside_fine=0.5 cross=last from=0.5u to=12u
let settle_fine = 1e6 * (left_fine - 0.5u)
echo "settle_1pct_us = $&settle_fine"
meas tran left_2 when outside=0.5 cross=last from=14u to=20u
let settle_again = 1e6 * (left_2 - 14u)
echo "settle_again_us = $&settle_again"

* output held low while disabled
meas tran vout_off find v(vout) at=13.95u
let vout_disabled = 1000 * vout_off
echo "vout_disabled_mv = $&vout_disabled"

meas tran inrush_peak min i(vin) from=0.5u to=12u
let inrush = -1000 * inrush_peak
echo "inrush_peak_ma = $&inrush"
meas tran inrush_charge integ i(vin) from=0.5u to=5u
let charge = -1e9 * inrush_charge
echo "inrush_charge_nc = $&charge"

meas tran ready_at when v(ready)=0.9 rise=1
let ready_time = 1e6 * (ready_at - 0.5u)
echo "ready_us = $&ready_time"
.endc
.end
