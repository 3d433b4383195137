kolra exit from the slowest sampling rate into a load step
.include ../blocks/kolra.sp
.include ../rtl/burst_ctrl_cosim.sp
.include whole_fixture.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]

* the step starts at the sampled edge where the comparator denies for the last time, with vmid
* just above its trip point. a second divider and comparator, clocked with the comparator
* under test and fed with its vmid less 1.25 times its droop over eight clocks, ask for
* charge first, at that edge. the droop is taken through a differentiator of 200 ns and a
* 1 us filter, which keep the kickback at each sample out of it
bvmid_copy vmid_copy 0 v = v(xdut.vmid)
cslope vmid_copy slope 1p
rslope slope 0 200k
rsmooth slope smooth 10meg
csmooth smooth 0 100f
bvmid_probe vmid_probe 0 v = v(xdut.vmid) + 1.25 * 533.3n / 200n * v(smooth)
bclk_probe clk_probe 0 v = v(xdut.cclk)
rref_probe vref_source vref_probe 10k
xdivider_probe vmid_probe vfb_probe 0 divider
xcomparator_probe clk_probe vfb_probe vref_probe req_probe vdd18 0 comparator
creq_probe req_probe 0 5f

ven en_source 0 pwl(0 0 50n 0 51n {vdd18})

* 10 ua for at least 6 us, then 1 ma reached in 5 us once the second comparator has asked
cramp ramp 0 1
bramp 0 ramp i = (time > 6u && v(req_probe) > {vdd18 / 2} || v(ramp) > 1n) ? 200k : 0
bstep load_ma 0 v = 0.01 + 0.99 * min(v(ramp), 1)

* vmid starts high enough that the controller reaches its slowest rate, 56 denials after
* soft start, before the first request
* the ldo's amplifier output and lag node float while ldo_en is low, so they start from their
* operating points at each corner, with the process told by the kit's oxide thickness
.param ea_start = {sw_tox_lv_corner > 4.2e-9 ? 0.933 : (sw_tox_lv_corner < 4.1e-9 ? 0.625 : 0.783)}
.param z_start = {vdd18 - (sw_tox_lv_corner > 4.2e-9 ? 1.093 : (sw_tox_lv_corner < 4.1e-9 ? 0.871 : 0.969)) - 0.035 * (vdd18 - 1.8)}
.ic v(xdut.vmid)=1.575 v(vout)=1.2 v(xdut.xstage.ct)=1.575 v(xdut.xstage.cb)=0
.ic v(xdut.xldo.ea)={ea_start} v(xdut.xldo.z)={z_start}
.ic v(ramp)=0

.control
save vout vdd18 ramp xdut.vmid xdut.cclk xdut.req req_probe
tran 1n 25u

meas tran fired when v(ramp)=1m rise=1
let step_at = 1e6 * fired
echo "step_at_us = $&step_at"

* the sampled clocks in the 16 clocks ahead of the step, two at the slowest rate
let before = fired - 16 * 66.67n
meas tran cclk_area integ v(xdut.cclk) from=$&before to=$&fired
meas tran rail find v(vdd18) at=$&fired
let samples = 2 * cclk_area / (rail * 66.67n)
echo "samples_before_step = $&samples"
meas tran vmid_step find v(xdut.vmid) at=$&fired
meas tran req_step find v(xdut.req) at=$&fired
let denied = req_step lt rail / 2
echo "vmid_at_step_v = $&vmid_step"
echo "denied_at_step = $&denied"

* regulation from 1 us ahead of the step to the end, the ramp included
let from = fired - 1u
meas tran vout_high max v(vout) from=$&from to=25u
meas tran vout_low min v(vout) from=$&from to=25u
meas tran vmid_trough min v(xdut.vmid) from=$&fired to=25u
let error = 1000 * max(vout_high - 1.2, 1.2 - vout_low)
echo "vout_error_mv = $&error"
echo "vmid_trough_v = $&vmid_trough"
.endc
.end
