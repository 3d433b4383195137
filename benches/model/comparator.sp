divider and comparator at 15 MHz through slow ramps of vmid across the trip points

.param period=66.667n
.csparam period={period}
.csparam logic={vdd18}

vdd18 vdd18 0 {vdd18}

* 15 MHz clock as in the whole-circuit fixture, low through the operating point (evaluating)
vclk clk_source 0 pulse(0 {vdd18} 20n 1n 1n {period/2-1n} {period})
rclk clk_source clk 200

vref ref 0 1.2
rref ref inn 10k

* 8 clocks over the trip, 1 mV a clock down to 8 clocks under it, and 1 mV a clock back up
vmid vmid 0 dc 1.46 ac 1 pwl(0 1.49
+ {20n+8*period} 1.49 {20n+68*period} 1.43
+ {20n+76*period} 1.43 {20n+136*period} 1.49)
xdivider vmid inp 0 divider
xcmp clk inp inn out vdd18 0 comparator
* one hd gate input and a short wire
cout out 0 5f

.control
* divider at the trip point
op
let divider_ua = -1e6 * i(vmid)
echo "param divider_ua = $&divider_ua"

* noise at the input pair's gates, referred to vmid
* ngspice has no periodic noise analysis, so this counts the divider, the reference resistors
* and their capacitors up to 1 GHz, and leaves out the pair's own noise while it integrates
noise v(inp, xcmp.reference) vmid dec 20 1k 1G
setplot noise2
let noise_mv = 1000 * inoise_total
echo "param noise_vmid_mv = $&noise_mv"

* power with and without a request, then the trip points on the ramps
save v(out) v(vmid) i(vdd18)
let stop = 20e-9 + 136 * $&period
set stop = "$&stop"
tran 0.1n $stop
let edge = 20e-9
let quiet_from = edge + 2 * $&period
let quiet_to = edge + 8 * $&period
let asking_from = edge + 69 * $&period
let asking_to = edge + 75 * $&period
meas tran q_quiet integ i(vdd18) from=$&quiet_from to=$&quiet_to
meas tran q_asking integ i(vdd18) from=$&asking_from to=$&asking_to
let quiet_uw = -1e6 * $&logic * q_quiet / (quiet_to - quiet_from)
let asking_uw = -1e6 * $&logic * q_asking / (asking_to - asking_from)
echo "param comparator_quiet_uw = $&quiet_uw"
echo "param comparator_asking_uw = $&asking_uw"

let half = $&logic / 2
meas tran asked when v(out)=$&half rise=1
meas tran released when v(out)=$&half fall=1 td=$&asking_from
meas tran trip_low find v(vmid) at=$&asked
meas tran trip_high find v(vmid) at=$&released
echo "param trip_low_v = $&trip_low"
echo "param trip_high_v = $&trip_high"
.endc
.end
