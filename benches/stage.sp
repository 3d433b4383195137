power stage clocked every cycle at 15 MHz with 1 mA on vmid

.param period=66.667n

vin_drive vin_drive 0 {vdd}
vin_stage vin_stage 0 {vdd}
vdd18 vdd18 0 {vdd18}

* free-running gated clock, every cycle granted
vclock clock_source 0 pulse(0 {vdd18} 100n 0.1n 0.1n {period/2-0.1n} {period})
rclock clock_source clkg 1k

xclock vin_drive vdd18 0 clkg g1 g2 g3 g4 clock_gen
xstage vin_stage vmid 0 g1 g2 g3 g4 power_stage
iload vmid 0 1m

* start near the settled level to shorten the run
.ic v(vmid)={vdd/2-0.08} v(xstage.ct)={vdd/2-0.08} v(xstage.cb)=0

.tran 0.1n {100n+30*period+2n}
.save v(vmid) i(vin_drive) i(vin_stage) v(vin_drive)

.control
run
let vin = v(vin_drive)[0]
let period = 66.667e-9

* last 15 cycles, whole cycles from a rising clock edge
let t_start = 100e-9 + 15*period
let t_stop = 100e-9 + 30*period
meas tran vmid_avg avg v(vmid) from=$&t_start to=$&t_stop
meas tran vmid_begin find v(vmid) at=$&t_start
meas tran vmid_end find v(vmid) at=$&t_stop
let rout = (vin/2 - vmid_avg)/1e-3
echo "rout_ohm = $&rout"
let drift_mv = (vmid_end - vmid_begin)*1e3
echo "vmid drift over the window $&drift_mv mV"

* energy per cycle beyond what an ideal 2:1 stage draws for the load
meas tran q_drive integ i(vin_drive) from=$&t_start to=$&t_stop
meas tran q_stage integ i(vin_stage) from=$&t_start to=$&t_stop
let q_load = 1e-3*(t_stop - t_start)
let energy_pj = (-vin*(q_drive + q_stage) - vin/2*q_load)/15*1e12
echo "energy_pj = $&energy_pj"
.endc
.end
