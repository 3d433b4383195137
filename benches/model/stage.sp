power stage switches and capacitors with its gates held

.param vmid_hold=1.42
.param probe_frequency=5e6
.csparam probe_frequency={probe_frequency}
.csparam drive={vdd}

vin vin 0 {vdd}
vmid vmid 0 {vmid_hold}
vg1 g1 0 {vdd}
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
xstage vin vmid 0 g1 g2 g3 g4 power_stage

.control
let omega = 2 * pi * probe_frequency
set omega = "$&omega"

* rest with s4 alone on: vmid sees cmid and the switch junctions
alter @vmid[acmag] = 1
ac lin 1 $&probe_frequency $&probe_frequency
let y_real = real(-i(vmid))
let y_imag = imag(-i(vmid))
let cmid_pf = 1e12 * y_imag / $omega
set y_real = "$&y_real"
set y_imag = "$&y_imag"
echo "param cmid_pf = $&cmid_pf"

* phase 2: s3 and s4 on, the flying capacitor branch is the difference
alter vg3 dc = $&drive
ac lin 1 $&probe_frequency $&probe_frequency
let z_branch = 1 / (-i(vmid) - ($y_real + j($y_imag)))
let r_phase2_ohm = real(z_branch)
let cfly_phase2_pf = -1e12 / ($omega * imag(z_branch))
echo "param r_phase2_ohm = $&r_phase2_ohm"
echo "param cfly_phase2_pf = $&cfly_phase2_pf"

* phase 1: s1 and s2 on, vmid held, the branch seen from vin
alter @vmid[acmag] = 0
alter @vin[acmag] = 1
alter vg1 dc = 0
alter vg2 dc = $&drive
alter vg3 dc = 0
alter vg4 dc = 0
ac lin 1 $&probe_frequency $&probe_frequency
let z_branch = 1 / (-i(vin))
let r_phase1_ohm = real(z_branch)
let cfly_pf = -1e12 / ($omega * imag(z_branch))
echo "param r_phase1_ohm = $&r_phase1_ohm"
echo "param cfly_pf = $&cfly_pf"
.endc
.end
