vin before vdd18, then vdd18 rising

* vin ramps in 10 us while vdd18 and the clock stay low, vdd18 follows at 40 us
vin_drive vin_drive 0 pwl(0 0 10u {vdd})
vin_stage vin_stage 0 pwl(0 0 10u {vdd})
vdd18 vdd18 0 pwl(0 0 40u 0 45u {vdd18})
vclock clock_source 0 0
rclock clock_source clkg 1k

xclock vin_drive vdd18 0 clkg g1 g2 g3 g4 clock_gen
xstage vin_stage vmid 0 g1 g2 g3 g4 power_stage

* vmid unloaded, the worst case for its rise
.tran 10n 60u
.options method=gear
.save v(vmid) v(g1) v(g2) v(g3) v(g4) i(vin_drive) i(vin_stage) v(vin_drive) v(xclock.absent)

.control
run

* vin current once the ramp has ended, vdd18 still absent
meas tran i_drive avg i(vin_drive) from=20u to=40u
meas tran i_stage avg i(vin_stage) from=20u to=40u
let vin_ua = -(i_drive + i_stage)*1e6
echo "vin_current_ua = $&vin_ua"
meas tran vmid_max_v max v(vmid) from=0 to=60u
let vin_total = -(i(vin_drive) + i(vin_stage))
meas tran ramp_peak max vin_total from=0 to=10u
let ramp_peak_ua = ramp_peak*1e6
echo "peak vin current during the ramp $&ramp_peak_ua uA"

* gates with vdd18 absent and once it has risen
meas tran g1_off find v(g1) at=39u
meas tran g2_off find v(g2) at=39u
meas tran g3_off find v(g3) at=39u
meas tran g4_off find v(g4) at=39u
echo "gates at 39 us with vdd18 absent: g1 $&g1_off g2 $&g2_off g3 $&g3_off g4 $&g4_off V"
meas tran g1_idle find v(g1) at=59u
meas tran g2_idle find v(g2) at=59u
meas tran g3_idle find v(g3) at=59u
meas tran g4_idle find v(g4) at=59u
echo "gates at 59 us with vdd18 up: g1 $&g1_idle g2 $&g2_idle g3 $&g3_idle g4 $&g4_idle V"
meas tran vmid_end find v(vmid) at=59u
echo "vmid at 59 us: $&vmid_end V"
.endc
.end
