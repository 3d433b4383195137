clock generator driving the power stage, granted and idle cycles

.param vmid_hold=1.46
.param period=66.667n

* supplies
vin_drive vin_drive 0 {vdd}
vin_stage vin_stage 0 {vdd}
vdd18 vdd18 0 {vdd18}

* gated clock as a dlclkp output: three grants, two idle cycles, two grants, then idle
vclock clock_source 0 pwl(0 0
+ 200n 0 200.1n {vdd18} 233.33n {vdd18} 233.43n 0
+ 266.67n 0 266.77n {vdd18} 300n {vdd18} 300.1n 0
+ 333.33n 0 333.43n {vdd18} 366.67n {vdd18} 366.77n 0
+ 533.33n 0 533.43n {vdd18} 566.67n {vdd18} 566.77n 0
+ 600n 0 600.1n {vdd18} 633.33n {vdd18} 633.43n 0)
rclock clock_source clkg 1k

xclock vin_drive vdd18 0 clkg g1 g2 g3 g4 clock_gen
xstage vin_stage vmid 0 g1 g2 g3 g4 power_stage

* vmid held near the trip point
rhold vmid hold 50
vhold hold 0 {vmid_hold}

.tran 0.05n 1300n
.save v(g1) v(g2) v(g3) v(g4) i(vin_drive) i(vin_stage) i(vdd18) i(vhold) v(vin_drive)

.control
run
let vin = v(vin_drive)[0]
let on_n = 0.5
let on_p = vin - 0.5

* dead time at each edge, gates against 0.5 V from their off rail
let dead = 1
let k = 1
while k <= 5
  meas tran t_off3 when v(g3)=$&on_n fall=$&k
  meas tran t_off4 when v(g4)=$&on_n fall=$&k
  meas tran t_on1 when v(g1)=$&on_p fall=$&k
  meas tran t_on2 when v(g2)=$&on_n rise=$&k
  meas tran t_off1 when v(g1)=$&on_p rise=$&k
  meas tran t_off2 when v(g2)=$&on_n fall=$&k
  meas tran t_on3 when v(g3)=$&on_n rise=$&k
  meas tran t_on4 when v(g4)=$&on_n rise=$&k
  let into1 = min(t_on1, t_on2) - max(t_off3, t_off4)
  let into2 = min(t_on3, t_on4) - max(t_off1, t_off2)
  let into1_ns = into1*1e9
  let into2_ns = into2*1e9
  echo "cycle $&k: dead time into phase 1 $&into1_ns ns, into phase 2 $&into2_ns ns"
  let dead = min(dead, min(into1, into2))
  let k = k + 1
end
let dead_ns = dead*1e9
echo "dead_time_ns = $&dead_ns"

* energy from vin per grant, less the charge that an ideal 2:1 stage passes to vmid
meas tran q_drive integ i(vin_drive) from=150n to=1300n
meas tran q_stage integ i(vin_stage) from=150n to=1300n
meas tran q_out integ i(vhold) from=150n to=1300n
let energy = (-vin*(q_drive + q_stage) - vin/2*q_out)/5
let energy_pj = energy*1e12
let drive_pj = -vin*q_drive/5*1e12
echo "energy_pj = $&energy_pj"
echo "clock generator alone per grant $&drive_pj pJ"

* idle currents
meas tran i18 avg i(vdd18) from=1100n to=1300n
meas tran iin avg i(vin_drive) from=1100n to=1300n
let i18_ua = -i18*1e6
let iin_ua = -iin*1e6
echo "vdd18_current_ua = $&i18_ua"
echo "idle vin current of the clock generator $&iin_ua uA"
.endc
.end
