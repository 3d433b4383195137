.subckt ldo VMID VREF VDD18 EN VOUT VSS

* pass device and its copies
xpass VOUT pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=660 l=0.75 nf=264 ad=95.7 as=95.7 pd=76.6 ps=76.6 $ 1 mA in 60 mV of dropout, small gate for the light-load pole and slew
xdiode pg pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 nf=4 ad=1.45 as=2.18 pd=1.16 ps=1.74 $ 10 um against 660, n = 66, halves the gate drive current
xcopy nb pg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=5 l=0.75 nf=2 ad=0.725 as=1.45 pd=0.58 ps=1.16 $ 1/132 of the load, two pass fingers

* transconductor and dropout clamp
xgm pg ea ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ thick oxide lifts ea, half width keeps the loop gain with n = 66
xgmen ts EN tc VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, wide for the clamp current
xclamp tc nref VSS VSS sky130_fd_pr__nfet_01v8 w=720 l=1 nf=48 ad=104.4 as=108.8 pd=13.9 ps=44.5 $ 720 x nref, about 6 x the diode current at 1 mA, 4 x at ss

* error amplifier on vdd18
xin1 d1 vrf tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=1.16 as=1.16 pd=1.16 ps=1.16 $ thick oxide keeps the tail low at 1.2 V input
xin2 ao fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=1.16 as=1.16 pd=1.16 ps=1.16 $ common centroid with xin1
xld1 d1 d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.16 pd=1.16 ps=1.16 $ saturated with ea at 1.2 V on 1.62 V
xld2 ao d1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.16 pd=1.16 ps=1.16 $ common centroid with xld1
xtail0 tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=2 nf=2 ad=1.218 as=0.609 pd=5.38 ps=2.68 $ 0.5 uA from the reference, all of the fixed tail while vout is low
xtail1 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.64 of the copy current, scaled with xcz

* amplifier output switch
* with en low the amplifier keeps running into ao while ea and the lag capacitor are cut off, so
* a short disable leaves the loop at its operating point
xaon ao EN ea VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xaop ao enb ea VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* gain step above the lag zero
* the lag diode can only source, so z recovers from above through its sinks alone
xcz1 ea z sky130_fd_pr__cap_mim_m3_1 w=27 l=16.4 $ 1.8 pF in two units, zero follows the load current
xcz2 ea z sky130_fd_pr__cap_mim_m3_1 w=27 l=16.4 $ second unit
xz z z VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/gm sets the gain of about 3 above the zero
xz0 z nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 40 nA lag sink, kept while EN is low
xz1 zk nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=6 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.16 of the copy current, margin at 10 uA and 300 uA

* bias
* the reference runs whenever vdd18 is up, so the amplifier and the lag node stay biased
* while en is low
* 40 units of 125 um as drawn
xrbias1 VDD18 rbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 5 Mohm, about 0.25 uA
xrbias2 rbias1 rbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias3 rbias2 rbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias4 rbias3 rbias4 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias5 rbias4 rbias5 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias6 rbias5 rbias6 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias7 rbias6 rbias7 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias8 rbias7 rbias8 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias9 rbias8 rbias9 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias10 rbias9 rbias10 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias11 rbias10 rbias11 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias12 rbias11 rbias12 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias13 rbias12 rbias13 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias14 rbias13 rbias14 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias15 rbias14 rbias15 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias16 rbias15 rbias16 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias17 rbias16 rbias17 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias18 rbias17 rbias18 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias19 rbias18 rbias19 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias20 rbias19 rbias20 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias21 rbias20 rbias21 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias22 rbias21 rbias22 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias23 rbias22 rbias23 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias24 rbias23 rbias24 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias25 rbias24 rbias25 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias26 rbias25 rbias26 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias27 rbias26 rbias27 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias28 rbias27 rbias28 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias29 rbias28 rbias29 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias30 rbias29 rbias30 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias31 rbias30 rbias31 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias32 rbias31 rbias32 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias33 rbias32 rbias33 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias34 rbias33 rbias34 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias35 rbias34 rbias35 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias36 rbias35 rbias36 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias37 rbias36 rbias37 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias38 rbias37 rbias38 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias39 rbias38 rbias39 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xrbias40 rbias39 nref VSS sky130_fd_pr__res_high_po w=0.35 l=125
xref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for the nref mirrors at 0.25 uA
xadapt nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wider with the copy, so the nb mirrors keep their currents

* output bleed and tail bias
* the bleed runs from the regulated output into a diode that sets most of the fixed tail, so
* the tail does not follow vdd18 and the bleed costs no current of its own
* 26 units of 125 um as drawn
xbleed1 VOUT bleed1 VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 3.25 Mohm, 0.2 uA, ends a start-up overshoot at no load
xbleed2 bleed1 bleed2 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed3 bleed2 bleed3 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed4 bleed3 bleed4 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed5 bleed4 bleed5 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed6 bleed5 bleed6 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed7 bleed6 bleed7 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed8 bleed7 bleed8 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed9 bleed8 bleed9 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed10 bleed9 bleed10 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed11 bleed10 bleed11 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed12 bleed11 bleed12 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed13 bleed12 bleed13 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed14 bleed13 bleed14 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed15 bleed14 bleed15 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed16 bleed15 bleed16 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed17 bleed16 bleed17 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed18 bleed17 bleed18 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed19 bleed18 bleed19 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed20 bleed19 bleed20 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed21 bleed20 bleed21 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed22 bleed21 bleed22 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed23 bleed22 bleed23 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed24 bleed23 bleed24 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed25 bleed24 bleed25 VSS sky130_fd_pr__res_high_po w=0.35 l=125
xbleed26 bleed25 nout VSS sky130_fd_pr__res_high_po w=0.35 l=125
xoutd nout nout VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as xref
xtail2 tail nout VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=8.32 ps=11.09 $ 1.4 uA of tail, which with xcz sets the overshoot after a falling load

* leakage bleed
* a 1/33 copy of the pass device held off copies its leakage and twice that is drawn from vout, so
* an unloaded output stays regulated at fast_hot while this bleed is negligible at typical
xleak leak VMID VMID VMID sky130_fd_pr__pfet_01v8_lvt w=20 l=0.75 nf=8 ad=2.9 as=3.63 pd=2.32 ps=2.9 $ 1/33 of the pass width in its fingers, held off
xleakd leak leak VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the leakage copy
xleakout VOUT leak VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=2 nf=6 ad=12.76 as=9.57 pd=24.64 ps=16.74 $ 66 x the copy, twice the pass leakage

* gate pull-up
* a resistor from vmid to the pass gate closes the gate quickly at light load and lifts the gate
* pole there, where the diode alone carries too little current
* four units of 81.75 um as drawn
xpu1 VMID pullup1 VSS sky130_fd_pr__res_high_po w=0.35 l=54.5 $ 200 kohm, about 0.9 uA at no load, closes the gate after a falling load
xpu2 pullup1 pullup2 VSS sky130_fd_pr__res_high_po w=0.35 l=54.5
xpu3 pullup2 pullup3 VSS sky130_fd_pr__res_high_po w=0.35 l=54.5
xpu4 pullup3 pg VSS sky130_fd_pr__res_high_po w=0.35 l=54.5

* disabled state
* with en low the transconductor's source is opened, the pass gate is tied to vmid and the output
* is pulled to vss
xoff pg EN VMID VMID sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only, off with en above vmid
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xenb_p enb EN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* slow reset of the lag capacitor
* while en is low ea sinks 35 nA and z keeps only its fixed sink, so after a long disable the
* capacitor holds ea low, and the next enable is slewed through it instead of overdriving the
* pass device
xzsen z EN zk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xeaoff ea enb eak VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xeasink eak nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 35 nA, 1/64 of the reference

* output pull-down
xoutoff VOUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 20 kohm, holds VOUT under 50 mV against pass leakage

* reference filter and sense line
* the loop testbench drives fb from vout with a source across the sense line, so keep the line as
* the only path from vout to fb
* four units of 135 um as drawn
xrf1 VREF filter1 VSS sky130_fd_pr__res_high_po w=0.35 l=135 $ 0.5 Mohm
xrf2 filter1 filter2 VSS sky130_fd_pr__res_high_po w=0.35 l=135
xrf3 filter2 filter3 VSS sky130_fd_pr__res_high_po w=0.35 l=135
xrf4 filter3 vrf VSS sky130_fd_pr__res_high_po w=0.35 l=135
* six units of 28.6 um as drawn
xcf1 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 $ 9.8 pF in six units, 30 kHz corner
xcf2 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcf3 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcf4 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcf5 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcf6 vrf VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xrs1 VOUT sense VSS sky130_fd_pr__res_high_po w=0.35 l=1 $ short sense line
xrs2 sense fb VSS sky130_fd_pr__res_high_po w=0.35 l=1 $ second unit

* output capacitor
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550 $ 1 nF, the drawn array of 22 x 25 units

.ends ldo
