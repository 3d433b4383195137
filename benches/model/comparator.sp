divider, sampling clock gate and comparator: energy a clock, trip points at vmid and noise

.param period=66.667n
.param prior=0
.csparam period={period}
.csparam logic={vdd18}

vdd18 vdd18 0 {vdd18}

* 15 MHz clock, high through the operating point so the latch starts in reset
vclk clk_source 0 pulse({vdd18} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk clk_source clk 200

* every clock sampled until the 22nd, then none with the decision held
vsample sample 0 pwl(0 {vdd18} {22*period+5n} {vdd18} {22*period+5.2n} 0)
xsample clk sample 0 0 vdd18 vdd18 cclk sky130_fd_sc_hd__dlclkp_1

vref ref 0 1.2
rref ref inn 10k

* vmid over the trip for 10 clocks, under it for 10 and over it again. the searches alter the
* dc part and end before the step
vlevel level 0 dc 1.46 ac 1
vstep vmid level pwl(0 0 {10*period} 0 {10*period+1n} -0.06 {20*period} -0.06 {20*period+1n} 0)
xdivider vmid inp 0 divider
xcmp cclk inp inn out vdd18 0 comparator
* one hd gate input and a short wire
cout out 0 5f

* a decision turns on tenths of a millivolt, so the step is held to 0.1 ns under a tight reltol
.option reltol=1e-4

* prior decision, held only through the operating point (prior=1 is a request). the gate's
* latch is set too, or the operating point can leave it closed and the first clock is lost
.ic v(xcmp.x)={vdd18*(1-prior)} v(xcmp.y)={vdd18*prior}
.ic v(xsample.a_642_307#)={vdd18} v(xsample.a_476_413#)=0

.control
* divider at the trip point
op
let divider_ua = -1e6 * i(vlevel)
let ratio = v(inp) / v(vmid)
set ratio = "$&ratio"
echo "param divider_ua = $&divider_ua"

* noise at the input pair's gates, referred to vmid
* ngspice has no periodic noise analysis, so this counts the divider, the reference resistors
* and their capacitors up to 1 GHz, and leaves out the pair's own noise while it integrates
noise v(inp, xcmp.reference) vlevel dec 20 1k 1G
setplot noise2
let noise_mv = 1000 * inoise_total
echo "param noise_vmid_mv = $&noise_mv"

* energy a clock without and with a request, then with the clock held
alter vlevel dc = 1.49
save i(vdd18)
let stop = 32 * $&period
tran 0.1n $&stop
let quiet_from = 3 * $&period
let quiet_to = 9 * $&period
let asking_from = 13 * $&period
let asking_to = 19 * $&period
let held_from = 25 * $&period
let held_to = 32 * $&period
meas tran q_quiet integ i(vdd18) from=$&quiet_from to=$&quiet_to
meas tran q_asking integ i(vdd18) from=$&asking_from to=$&asking_to
meas tran q_held integ i(vdd18) from=$&held_from to=$&held_to
let quiet_pj = -1e12 * $&logic * q_quiet / 6
let asking_pj = -1e12 * $&logic * q_asking / 6
let held_pj = -1e12 * $&logic * q_held / 7
echo "param comparator_quiet_pj = $&quiet_pj"
echo "param comparator_asking_pj = $&asking_pj"
echo "param comparator_held_pj = $&held_pj"
destroy all

* trip points at vmid by bisection, lower from no request, upper from a request
save v(out)
set prior = 0
repeat 2
  alterparam prior = $prior
  reset
  set low = -0.03
  set high = 0.03

  * two decisions a step, the state can flip only once at a static input
  repeat 10
    let middle = ($low + $high) / 2
    let source = (1.2 + middle) / $ratio
    set middle = "$&middle"
    set source = "$&source"
    alter vlevel dc = $source
    tran 0.1n 130n
    let last = v(out)[length(v(out)) - 1]
    if last > 0.9
      set low = $middle
    else
      set high = $middle
    end
    destroy all
  end

  let trip = ($low + $high) / 2
  if abs(trip) > 0.0299
    echo "Error: trip point $&trip V is at the edge of the search range"
  end
  let trip_vmid = (1.2 + trip) / $ratio
  if $prior = 0
    echo "param trip_low_v = $&trip_vmid"
  else
    echo "param trip_high_v = $&trip_vmid"
  end
  set prior = 1
end
.endc
.end
