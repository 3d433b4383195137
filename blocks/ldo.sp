.subckt ldo VMID VREF VDD18 EN VOUT VSS

* pass device and its copies
xpass VOUT pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=660 l=0.75 nf=22 ad=99 as=99 pd=686.8 ps=686.8 $ 1 ma in 60 mv of dropout, small gate for the light-load pole and slew
xdiode pg pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um against 660, n = 66, halves the gate drive current
xcopy nb pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/165 of the load

* transconductor and dropout clamp
xgm pg ea ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ thick oxide lifts ea, half width keeps the loop gain with n = 66
xgmen ts EN tc VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ switch, wide for the clamp current
xclamp tc nref VSS VSS sky130_fd_pr__nfet_01v8 w=720 l=1 nf=24 ad=108 as=108 pd=750 ps=750 $ 720 x nref, about 6 x the diode current at 1 ma, 4 x at ss

* error amplifier on vdd18
xin1 d1 vrf tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ thick oxide keeps the tail low at 1.2 v input
xin2 ao fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin1
xld1 d1 d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturated with ea at 1.2 v on 1.62 v
xld2 ao d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xld1
xtail0 tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=2 nf=1 ad=1.218 as=1.218 pd=9.38 ps=9.38 $ 0.5 ua from the reference, all of the fixed tail while vout is low
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.8 of the copy current, scaled with xcz

* amplifier output switch
* with en low the amplifier keeps running into ao while ea and the lag capacitor are cut off, so
* a short disable leaves the loop at its operating point
xaon ao EN ea VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xaop ao enb ea VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* gain step above the lag zero
* the lag diode can only source, so z recovers from above through its sinks alone
xcz ea z sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pf, zero follows the load current
cbz z VSS 16f $ estimated metal-3 bottom plate of xcz
xz z z VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/gm sets the gain of about 3 above the zero
xz0 z nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 40 na, lag sink scaled with xcz, kept while en is low
xz1 zk nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/6 of the copy current, margin at 300 ua

* bias
* the reference runs whenever vdd18 is up, so the amplifier and the lag node stay biased
* while en is low
xrbias VDD18 nref VSS sky130_fd_pr__res_high_po w=0.35 l=5000 $ 5 mohm, about 0.25 ua
xref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the nref mirrors at 0.25 ua
xadapt nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the nb mirrors

* output bleed and tail bias
* the bleed runs from the regulated output into a diode that sets most of the fixed tail, so
* the tail does not follow vdd18 and the bleed costs no current of its own
xbleed VOUT nout VSS sky130_fd_pr__res_high_po w=0.35 l=3250 $ 3.25 mohm, 0.2 ua, ends a start-up overshoot at no load
xoutd nout nout VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as xref
xtail2 tail nout VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.2 ua of tail, which with xcz sets the overshoot after a falling load

* leakage bleed
* a 1/33 copy of the pass device held off copies its leakage and twice that is drawn from vout, so
* an unloaded output stays regulated at fast_hot while this bleed is negligible at typical
xleak leak VMID VMID VMID sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1/33 of the pass width, held off
xleakd leak leak VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleakout VOUT leak VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=2 nf=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 66 x the copy, twice the pass leakage

* gate pull-up
* a resistor from vmid to the pass gate closes the gate quickly at light load and lifts the gate
* pole there, where the diode alone carries too little current
xpu VMID pg VSS sky130_fd_pr__res_high_po w=0.35 l=327 $ 300 kohm, about 0.6 ua at no load, margin at 10 ua

* disabled state
* with en low the transconductor's source is opened, the pass gate is tied to vmid and the output
* is pulled to vss
xoff pg EN VMID VMID sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only, off with en above vmid
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xenb_p enb EN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow reset of the lag capacitor
* while en is low ea sinks 35 na and z keeps only its fixed sink, so after a long disable the
* capacitor holds ea low, and the next enable is slewed through it instead of overdriving the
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
