kolra no-load power
.include ../blocks/kolra_core.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_sources.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* the top level's blocks sit at this deck's top, so that their supply pins can be probed
vvss vss 0 0
.probe i(xstage,1) i(xclock,1) i(xclock,2) i(xcomparator,5) i(xgate,5) i(xgate,6)
.probe i(xsample,5) i(xsample,6) i(xldo,1) i(xldo,3) i(xdivider,1)

ven en_source 0 pwl(0 0 50n 0 51n {vdd18})
vload load_ma 0 0

* vmid starts just over the lower trip point, so the first grant comes right after soft start
* and after the ldo has recovered from the en-low start (its output pull-down takes about 9 mv
* in 150 ns). the ldo's amplifier output and lag node float while ldo_en is low, so they and
* vout start from their no-load operating points at each corner, with the process told by
* the kit's oxide thickness. an unloaded output above its level comes down only through the
* bleed of about 0.2 ua
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.913 : (sw_tox_lv_corner < 4.1e-9 ? 0.582 : 0.731)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.060 : (sw_tox_lv_corner < 4.1e-9 ? 0.847 : 0.938)) - 0.05 * (vdd18 - 1.8)}
.param vout_start = {sw_tox_lv_corner > 4.2e-9 ? 1.1999 : (sw_tox_lv_corner < 4.1e-9 ? 1.2063 : 1.2024)}
.ic v(vmid)=1.465 v(vout)={vout_start} v(xstage.ct)=1.465 v(xstage.cb)=0
.ic v(xldo.ea)={ea_start} v(xldo.z)={z_start}
* vmid starts inside the comparator's hysteresis, so its latch starts on a denial
.ic v(xcomparator.x)={vdd18} v(xcomparator.y)=0

.control
save vin vdd18 vddd vmid vout gclk cclk i(vin) i(vdd18) i(vddd)
save xstage:vin#branch xclock:vin#branch xclock:vdd18#branch xcomparator:vdd18#branch
save xgate:vpb#branch xgate:vpwr#branch xsample:vpb#branch xsample:vpwr#branch
save xldo:vmid#branch xldo:vdd18#branch xdivider:vmid#branch
tran 1n 210u

* one burst period, from the first grant to the first grant of the next burst
meas tran start when v(gclk)=0.9 rise=1
let later = start + 2u
meas tran stop when v(gclk)=0.9 rise=1 td=$&later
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

* sampled clocks, each a pulse of half a clock on the comparator's clock
meas tran cclk_area integ v(cclk) from=$&start to=$&stop
meas tran rail find v(vdd18) at=$&start
let share = 2 * cclk_area / (rail * span)
echo "sampled_share = $&share"

* each block from each rail, and the vmid loads referred to vin through the 2:1 stage
let p_stage_vin = v(vin) * xstage:vin#branch
let p_clock_gen_vin = v(vin) * xclock:vin#branch
let p_clock_gen_vdd18 = v(vdd18) * xclock:vdd18#branch
let p_comparator_vdd18 = v(vdd18) * xcomparator:vdd18#branch
let p_gates_vdd18 = v(vdd18) * (xgate:vpb#branch + xgate:vpwr#branch + xsample:vpb#branch + xsample:vpwr#branch)
let p_ldo_vdd18 = v(vdd18) * xldo:vdd18#branch
let p_ldo_vmid = v(vmid) * xldo:vmid#branch
let p_divider_vmid = v(vmid) * xdivider:vmid#branch
let i_ldo_vmid = xldo:vmid#branch
let i_divider_vmid = xdivider:vmid#branch
meas tran e_stage_vin integ p_stage_vin from=$&start to=$&stop
meas tran e_clock_gen_vin integ p_clock_gen_vin from=$&start to=$&stop
meas tran e_clock_gen_vdd18 integ p_clock_gen_vdd18 from=$&start to=$&stop
meas tran e_comparator_vdd18 integ p_comparator_vdd18 from=$&start to=$&stop
meas tran e_gates_vdd18 integ p_gates_vdd18 from=$&start to=$&stop
meas tran e_ldo_vdd18 integ p_ldo_vdd18 from=$&start to=$&stop
meas tran e_ldo_vmid integ p_ldo_vmid from=$&start to=$&stop
meas tran e_divider_vmid integ p_divider_vmid from=$&start to=$&stop
meas tran q_ldo_vmid integ i_ldo_vmid from=$&start to=$&stop
meas tran q_divider_vmid integ i_divider_vmid from=$&start to=$&stop
meas tran vin_level find v(vin) at=$&start
let stage_vin = 1e6 * e_stage_vin / span
let clock_gen_vin = 1e6 * e_clock_gen_vin / span
let clock_gen_vdd18 = 1e6 * e_clock_gen_vdd18 / span
let comparator_vdd18 = 1e6 * e_comparator_vdd18 / span
let gates_vdd18 = 1e6 * e_gates_vdd18 / span
let ldo_vdd18 = 1e6 * e_ldo_vdd18 / span
let ldo_vmid = 1e6 * e_ldo_vmid / span
let divider_vmid = 1e6 * e_divider_vmid / span
let ldo_at_vin = 1e6 * q_ldo_vmid * vin_level / 2 / span
let divider_at_vin = 1e6 * q_divider_vmid * vin_level / 2 / span
echo "stage_vin_uw = $&stage_vin"
echo "clock_gen_vin_uw = $&clock_gen_vin"
echo "clock_gen_vdd18_uw = $&clock_gen_vdd18"
echo "comparator_vdd18_uw = $&comparator_vdd18"
echo "clock_gates_vdd18_uw = $&gates_vdd18"
echo "ldo_vdd18_uw = $&ldo_vdd18"
echo "ldo_vmid_uw = $&ldo_vmid"
echo "divider_vmid_uw = $&divider_vmid"
echo "ldo_vmid_at_vin_uw = $&ldo_at_vin"
echo "divider_vmid_at_vin_uw = $&divider_at_vin"

* the shares of the budget. the stage's draw from vin carries the vmid loads, so its own
* share is what is left of it
let ldo_share = ldo_vdd18 + ldo_at_vin
let clock_path_share = gates_vdd18 + clock_gen_vdd18
let stage_share = stage_vin - ldo_at_vin - divider_at_vin + clock_gen_vin
echo "ldo_uw = $&ldo_share"
echo "clock_path_uw = $&clock_path_share"
echo "stage_uw = $&stage_share"

* both ends of the period sit at the same point of the burst cycle
meas tran vout_start find v(vout) at=$&start
meas tran vout_stop find v(vout) at=$&stop
let drift = 1000 * abs(vout_stop - vout_start)
echo "vout_drift_mv = $&drift"
.endc
.end
