.subckt ldo VMID VREF VDD18 EN VOUT VSS

* pass device and its copies
xpass VOUT pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=990 l=0.75 nf=33 ad=148 as=148 pd=1030 ps=1030 $ 1 ma in 60 mv of dropout, small gate for the light-load pole
xdiode pg pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=30 l=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ one pass finger, n = 33
xcopy nb pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/165 of the load into the tail

* transconductor and dropout clamp
xgm pg ea ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 50 ua below 1.2 v gate at ss, thick oxide lifts ea, wide for gain at 1 ma
xgmen ts EN tc VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ switch, wide for the clamp current
xclamp tc nref VSS VSS sky130_fd_pr__nfet_01v8 w=720 l=1 nf=24 ad=108 as=108 pd=750 ps=750 $ 720 x nref, about 3 x the diode current at 1 ma, 2 x at ss

* error amplifier on vdd18
xin1 d1 vrf tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ thick oxide keeps the tail low at 1.2 v input
xin2 ao fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin1
xld1 d1 d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturated with ea at 1.2 v on 1.62 v
xld2 ao d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xld1
xtail0 tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2 ua no-load tail, sets the overshoot after a falling load
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 with the copy current

* amplifier output switch
* with en low the amplifier keeps running into ao while ea and the lag capacitor are cut off, so
* a short disable leaves the loop at its operating point
xaon ao EN ea VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xaop ao enb ea VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* gain step above the lag zero
* the lag diode can only source, so z recovers from above through its sinks alone
xcz ea z sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, zero follows the load current
cbz z VSS 20f $ estimated metal-3 bottom plate of xcz
xz z z VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/gm sets the gain of about 3 above the zero
xz0 zk nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 45 na, phase margin at 10 ua
xz1 zk nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/6 of the copy current, margin at 300 ua

* bias
* the reference runs whenever vdd18 is up, so the amplifier and the lag node stay biased
* while en is low
xrbias VDD18 nref VSS sky130_fd_pr__res_high_po w=0.35 l=5000 $ 5 mohm, about 0.25 ua
xref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the nref mirrors at 0.25 ua
xadapt nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the nb mirrors

* minimum load
* the output is bled by about 1 ua, so that pass-device leakage cannot lift an unloaded output to vmid
xbleed VOUT nref VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ about 1.2 ua, holds vout_idle at fast_hot

* gate pull-up
* a resistor from vmid to the pass gate closes the gate quickly at light load and lifts the gate
* pole there, where the diode alone carries too little current
xpu VMID pg VSS sky130_fd_pr__res_high_po w=0.35 l=98 $ 90 kohm, 2.4 ua at no load

* disabled state
* with en low the transconductor's source is opened, the pass gate is tied to vmid and the output
* is pulled to vss
xoff pg EN VMID VMID sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only, off with en above vmid
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xenb_p enb EN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow reset of the lag capacitor
* while en is low ea sinks 35 na and z loses its sinks, so after a long disable the capacitor
* holds ea low and z high, and the next enable is slewed through it instead of overdriving the
* pass device
xzsen z EN zk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xeaoff ea enb eak VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xeasink eak nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 35 na, 1/64 of the reference

* output pull-down
xoutoff VOUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 20 kohm, holds vout under 50 mv against pass leakage

* reference filter and sense line
* the loop bench opens xrs to break the loop at the amplifier's gate, so keep it as the only path
* from vout to fb
xrf VREF vrf VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ 0.5 mohm
xcf vrf VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf, 30 khz corner
xrs VOUT fb VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ short sense line

* wire loads
cpg pg VSS 100f $ estimated gate routing across the pass array
cea ea VSS 5f $ estimated wire

* output capacitor
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=707 l=707 $ 1 nf, drawn as an array of smaller cells

.ends ldo
