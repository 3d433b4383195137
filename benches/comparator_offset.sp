comparator offset and hysteresis by bisection of a dc input

.param vmid=1.46
.param prior=0
.param passes=1
.csparam passes={passes}

vdd18 vdd18 0 {vdd18}

* 15 MHz clock, high through the operating point so the latch starts in reset
vclk clks 0 pulse({vdd18} 0 33.3333n 1n 1n 32.3333n 66.6667n)
rclk clks clk 200

vref ref 0 1.2
rref ref inn 10k

vmid vmid 0 {vmid}
xdiv vmid inp 0 divider

xcmp clk inp inn out vdd18 0 comparator
* one hd gate input and a short wire
cout out 0 5f

* a decision turns on tenths of a millivolt, so the step is held to 0.1 ns under a tight reltol
.option reltol=1e-4

* prior decision, held only through the operating point (prior=1 is a request)
.ic v(xcmp.x)={vdd18*(1-prior)} v(xcmp.y)={vdd18*prior}

.control
op
let ratio = v(inp) / v(vmid)
set ratio = "$&ratio"
destroy all
save v(out)

set pass = 0
repeat $&passes
  let next = $pass + 1
  set pass = "$&next"

  * lower trip from no request, then upper trip from a request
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
      alter vmid dc = $source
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
    if $prior = 0
      set trip_low = "$&trip"
    else
      set trip_high = "$&trip"
    end
    set prior = 1
  end
  echo "pass $pass of $&passes: trip points $trip_low $trip_high"
  if $pass = 1
    set first_low = $trip_low
    set first_high = $trip_high
  end
end

let trip_low_mv = $first_low * 1000
let trip_high_mv = $first_high * 1000
let offset_mv = abs(trip_low_mv + trip_high_mv) / 2
let hysteresis_mv = trip_high_mv - trip_low_mv
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
