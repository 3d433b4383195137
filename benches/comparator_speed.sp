comparator decision time at 1 mV overdrive and supply power

.param vmid=1.46
.param prior=0
.csparam supply={vdd18}

vdd18 vdd18 0 {vdd18}

* 15 MHz clock, high through the operating point
vclk clks 0 pulse({vdd18} 0 33.3333n 1n 1n 32.3333n 66.6667n)
rclk clks clk 200

vref ref 0 1.2
rref ref inn 10k

vmid vmid 0 {vmid}
xdiv vmid inp 0 divider

xcmp clk inp inn out vdd18 0 comparator
* one hd gate input and a short wire
cout out 0 5f

* decisions turn on tenths of a millivolt
.option reltol=1e-4

* prior decision, held only through the operating point (prior=1 is a request)
.ic v(xcmp.x)={vdd18*(1-prior)} v(xcmp.y)={vdd18*prior}

.control
op
let ratio = v(inp) / v(vmid)
set ratio = "$&ratio"
let half = supply / 2
set half = "$&half"
set supply = "$&supply"
destroy all
save v(out)

* trip points to 40 uV, as in the offset bench
set prior = 0
repeat 2
  alterparam prior = $prior
  set low = -0.02
  set high = 0.02
  repeat 10
    let middle = ($low + $high) / 2
    let source = (1.2 + middle) / $ratio
    set middle = "$&middle"
    set source = "$&source"
    alterparam vmid = $source
    reset
    tran 0.02n 100n
    let last = v(out)[length(v(out)) - 1]
    if last > 0.9
      set low = $middle
    else
      set high = $middle
    end
    destroy all
  end
  if $prior = 0
    let overdriven = $low - 1m
    set rise_input = "$&overdriven"
  else
    let overdriven = $high + 1m
    set fall_input = "$&overdriven"
  end
  set prior = 1
end
save v(clk) v(out) i(vdd18)

* request from no request, then the reverse, each 1 mV past its trip point
alterparam prior = 0
let source = (1.2 + $rise_input) / $ratio
set source = "$&source"
alterparam vmid = $source
reset
tran 0.02n 800n
meas tran rise_delay trig v(clk) val=$half fall=1 targ v(out) val=$half rise=1
meas tran supply_current avg i(vdd18) from=100n to=766.667n
let power_uw = -supply_current * $supply * 1e6
set power = "$&power_uw"
set rise_delay = "$&rise_delay"
destroy all

alterparam prior = 1
let source = (1.2 + $fall_input) / $ratio
set source = "$&source"
alterparam vmid = $source
reset
tran 0.02n 100n
meas tran fall_delay trig v(clk) val=$half fall=1 targ v(out) val=$half fall=1
let decision_ns = fall_delay * 1e9
if $rise_delay > fall_delay
  let decision_ns = $rise_delay * 1e9
end
echo "decision_ns = $&decision_ns"
echo "power_uw = $power"
.endc
.end
