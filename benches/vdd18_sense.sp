vdd18 sense threshold with vin up

vin_drive vin_drive 0 {vdd}
vin_stage vin_stage 0 {vdd}
vdd18 vdd18 0 pwl(0 0 2u 0 22u 2)
vclock clock_source 0 0
rclock clock_source clkg 1k

xclock vin_drive vdd18 0 clkg g1 g2 g3 g4 clock_gen
xstage vin_stage vmid 0 g1 g2 g3 g4 power_stage

.tran 5n 22u
.save v(vdd18) v(xclock.absent) v(g3) v(g4) v(vin_drive)

.control
run
let half = v(vin_drive)[0]/2
meas tran t_sense when v(xclock.absent)=$&half fall=1
meas tran t_on3 when v(g3)=$&half rise=1
meas tran t_on4 when v(g4)=$&half rise=1
let sense_threshold_v = (t_sense - 2e-6)/10e-6
let idle_threshold_v = (max(t_on3, t_on4) - 2e-6)/10e-6
echo "sense_threshold_v = $&sense_threshold_v"
echo "idle_threshold_v = $&idle_threshold_v"
.endc
.end
