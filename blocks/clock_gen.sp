.subckt clock_gen VIN VDD18 VSS CLKG G1 G2 G3 G4

* clock input
xclkb_n clock_b CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the clock gate
xclkb_p clock_b CLKG VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos for equal edges
xclk_n clock clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nand input
xclk_p clock clock_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos for equal edges

* phase 1 enable: clock high and both phase 2 switches off
* thick oxide because off3 and off4 swing to vin
xen1_n1 phase1_b clock stack1_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three at 1.62 V
xen1_n2 stack1_a off3 stack1_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, as xen1_n1
xen1_n3 stack1_b off4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, as xen1_n1
xen1_p1 phase1_b clock VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 V overdrive at ss, -40 C
xen1_p2 phase1_b off3 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xen1_p1
xen1_p3 phase1_b off4 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xen1_p1
xph1_n phase1 phase1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two shifter inputs
xph1_p phase1 phase1_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for equal edges
xph1n_n phase1_n phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two shifter inputs
xph1n_p phase1_n phase1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for equal edges

* phase 2 enable: clock low and both phase 1 switches off
xen2_n1 phase2_b clock_b stack2_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 stack
xen2_n2 stack2_a off1 stack2_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 stack
xen2_n3 stack2_b off2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 stack
xen2_p1 phase2_b clock_b VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 pull-ups
xen2_p2 phase2_b off1 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 pull-ups
xen2_p3 phase2_b off2 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the phase 1 pull-ups
xph2_n phase2 phase2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xph1_n
xph2_p phase2 phase2_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xph1_p
xph2n_n phase2_n phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xph1n_n
xph2n_p phase2_n phase2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xph1n_p

* level shifters
* each right node is pulled low while vdd18 is absent, which is the off state of its switch
xls1_nl shift1_l phase1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the pmos at 1.62 V against 3.6 V, ss, -40 C
xls1_nr shift1_r phase1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls1_pl shift1_l shift1_r VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the ratio
xls1_pr shift1_r shift1_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls1_off shift1_r absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vin, overpowers the pmos

xls2_nl shift2_l phase1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls2_nr shift2_r phase1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls2_pl shift2_l shift2_r VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls2_pr shift2_r shift2_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls2_off shift2_r absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xls1_off

xls3_nl shift3_l phase2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls3_nr shift3_r phase2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls3_pl shift3_l shift3_r VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls3_pr shift3_r shift3_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls3_off shift3_r absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xls1_off

xls4_nl shift4_l phase2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls4_nr shift4_r phase2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xls1_nl
xls4_pl shift4_l shift4_r VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls4_pr shift4_r shift4_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xls1_pl
xls4_off shift4_r absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xls1_off

* driver for s1, taper of four
xdr1a_n drive1_a shift1_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the shifter
xdr1a_p drive1_a shift1_r VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 x the nmos for equal edges on vin
xdr1b_n drive1_b drive1_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of four
xdr1b_p drive1_b drive1_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 x the nmos for equal edges on vin
xdr1c_n G1 drive1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.5 pF of switch gate
xdr1c_p G1 drive1_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.5 x the nmos, quick s1 edges

* driver for s2
xdr2a_n drive2_a shift2_l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the s1 driver
xdr2a_p drive2_a shift2_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the s1 driver
xdr2b_n drive2_b drive2_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the s1 driver
xdr2b_p drive2_b drive2_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the s1 driver
xdr2c_n G2 drive2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.6 pF of switch gate
xdr2c_p G2 drive2_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.5 x the nmos, quick s2 edges

* driver for s3
xdr3a_n drive3_a shift3_l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the s1 driver
xdr3a_p drive3_a shift3_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the s1 driver
xdr3b_n drive3_b drive3_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the s1 driver
xdr3b_p drive3_b drive3_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the s1 driver
xdr3c_n G3 drive3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 0.6 pF of switch gate
xdr3c_p G3 drive3_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.5 x the nmos, quick s3 edges

* driver for s4
xdr4a_n drive4_a shift4_l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the s1 driver
xdr4a_p drive4_a shift4_l VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the s1 driver
xdr4b_n drive4_b drive4_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of two, s4 is the smallest gate
xdr4b_p drive4_b drive4_a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 x the nmos for equal edges on vin
xdr4c_n G4 drive4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 pF of switch gate
xdr4c_p G4 drive4_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 2.5 x the nmos, quick s4 edges

* switch state detectors
* each trips near its switch's own threshold, so a phase starts only once the other phase's gates have crossed it
xdet1_p on1 G1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pmos, trips near vin less |vtp|
xdet1_n on1 G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, skews the trip point
xoff1_n off1 on1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain inverter, one nand input
xoff1_p off1 on1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 x the nmos for equal edges on vin
xdet2_n off2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong nmos, trips near vtn
xdet2_p off2 G2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, skews the trip point
xdet3_n off3 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdet2_n
xdet3_p off3 G3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdet2_p
xdet4_n off4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdet2_n
xdet4_p off4 G4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdet2_p

* vdd18 sense
* the pmos gate sits on vdd18, so the pull-up weakens as vdd18 rises and the trip point stays near the nmos threshold at any vin
* three longest pull-ups in series, since the kit's thick-oxide pfet ends at l 20 um and the sense
* draws from vin for as long as vdd18 is up
xsense_p1 sense VDD18 sense_a VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 40 nA with vdd18 up
xsense_p2 sense_a VDD18 sense_b VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsense_p1
xsense_p3 sense_b VDD18 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsense_p1
xsense_n sense VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near its threshold
xpres_n present sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the sense node
xpres_p present sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xpres_n
xabs_n absent present VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four shifter resets
xabs_p absent present VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 x the nmos for equal edges on vin

.ends clock_gen
