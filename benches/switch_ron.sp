power stage switch on-resistance, devices as drawn in power_stage

.param vmid=1.46
vin vin 0 {vdd}

* s1 from vin, gate at 0
xs1 ct1 0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
vs1 ct1 0 {vdd-0.01}

* s2 and s3 alike, source on vmid, body on vss, gate at vin
xs2 cb2 vin mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
vmid mid 0 {vmid}
vs2 cb2 0 {vmid+0.01}

* s4 to vss
xs4 cb4 vin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
vs4 cb4 0 0.01

.control
op
let s1_ohm = 0.01/i(vs1)
let s2_ohm = -0.01/i(vs2)
let s4_ohm = -0.01/i(vs4)
echo "s1_ohm = $&s1_ohm"
echo "s2_ohm = $&s2_ohm"
echo "s4_ohm = $&s4_ohm"
.endc
.end
