clock gate, clock generator and power stage through idle clocks and single grants

.param vmid_hold=1.42
.param period=66.667n
.csparam period={period}
.csparam vmid_hold={vmid_hold}
.csparam drive={vdd}
.csparam logic={vdd18}

vin_drive vin_drive 0 {vdd}
vin_stage vin_stage 0 {vdd}
vdd18 vdd18 0 {vdd18}

* 15 MHz clock as in the whole-circuit fixture, rising edges at 20 ns plus whole periods
vclk clk_source 0 pulse(0 {vdd18} 20n 1n 1n {period/2-1n} {period})
rclk clk_source clk 200

* four grants, every fourth clock from the 14th rising edge, the enable set after the edge before
vgate gate 0 pwl(0 0
+ {20n+13*period+5n} 0 {20n+13*period+5.2n} {vdd18} {20n+14*period+4.8n} {vdd18} {20n+14*period+5n} 0
+ {20n+17*period+5n} 0 {20n+17*period+5.2n} {vdd18} {20n+18*period+4.8n} {vdd18} {20n+18*period+5n} 0
+ {20n+21*period+5n} 0 {20n+21*period+5.2n} {vdd18} {20n+22*period+4.8n} {vdd18} {20n+22*period+5n} 0
+ {20n+25*period+5n} 0 {20n+25*period+5.2n} {vdd18} {20n+26*period+4.8n} {vdd18} {20n+26*period+5n} 0)

xgate clk gate 0 0 vdd18 vdd18 gclk sky130_fd_sc_hd__dlclkp_1
xclock vin_drive vdd18 0 gclk g1 g2 g3 g4 clock_gen
xstage vin_stage vmid 0 g1 g2 g3 g4 power_stage

* vmid held near the level of a burst
rhold vmid hold 50
vhold hold 0 {vmid_hold}

.ic v(vmid)={vmid_hold} v(xstage.ct)={vmid_hold} v(xstage.cb)=0

.control
save v(vmid) i(vin_drive) i(vin_stage) i(vdd18) i(vhold)
let edge = 20e-9
* vmid settles through 50 ohm and 1.4 nF (70 ns), so the window runs 16 time constants past
* the last grant to count all of its charge
let stop = edge + 44 * $&period
tran 0.1n $&stop

let idle_from = edge + 4 * $&period
let idle_to = edge + 12 * $&period
let grants_from = edge + 14 * $&period - 10e-9
let grants_to = edge + 44 * $&period - 10e-9
let grants = 4

* idle clocks
meas tran q_idle_drive integ i(vin_drive) from=$&idle_from to=$&idle_to
meas tran q_idle_stage integ i(vin_stage) from=$&idle_from to=$&idle_to
meas tran q_idle_logic integ i(vdd18) from=$&idle_from to=$&idle_to
let idle_span = idle_to - idle_from
let vin_idle_ua = -1e6 * (q_idle_drive + q_idle_stage) / idle_span
let vdd18_idle_ua = -1e6 * q_idle_logic / idle_span
echo "param vin_idle_ua = $&vin_idle_ua"
echo "param vdd18_idle_ua = $&vdd18_idle_ua"

* grants, less the idle draw over the same span
meas tran q_drive integ i(vin_drive) from=$&grants_from to=$&grants_to
meas tran q_stage integ i(vin_stage) from=$&grants_from to=$&grants_to
meas tran q_logic integ i(vdd18) from=$&grants_from to=$&grants_to
meas tran q_out integ i(vhold) from=$&grants_from to=$&grants_to
let span = grants_to - grants_from
let drive_pj = 1e12 * $&drive * (-q_drive + q_idle_drive * span / idle_span) / grants
let stage_pj = 1e12 * ($&drive * (-q_stage + q_idle_stage * span / idle_span) - $&drive / 2 * q_out) / grants
let logic_pj = 1e12 * $&logic * (-q_logic + q_idle_logic * span / idle_span) / grants
let grant_charge_pc = 1e12 * q_out / grants
echo "param drive_energy_pj = $&drive_pj"
echo "param stage_energy_pj = $&stage_pj"
echo "param logic_energy_pj = $&logic_pj"
echo "param grant_charge_pc = $&grant_charge_pc"
echo "param vmid_hold_v = $&vmid_hold"

* vmid at the window's end against the idle clocks before the grants
meas tran vmid_idle avg v(vmid) from=$&idle_from to=$&idle_to
meas tran vmid_end find v(vmid) at=$&grants_to
let unsettled_uv = 1e6 * (vmid_end - vmid_idle)
echo "param unsettled_uv = $&unsettled_uv"

* vmid dip as the phase 1 switches close on the third grant
let third = edge + 22 * $&period
let settled = third - 1e-9
let dip_to = third + 15e-9
meas tran vmid_before find v(vmid) at=$&settled
meas tran vmid_low min v(vmid) from=$&third to=$&dip_to
let dip_mv = 1000 * (vmid_before - vmid_low)
echo "param vmid_dip_mv = $&dip_mv"
.endc
.end
