.subckt power_stage VIN VMID VSS G1 G2 G3 G4

* phase 1 switches
xs1 CT G1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 26.5 ohm at ss, -40 C, 3.0 V
xs2 CB G2 VMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 26 ohm at ss, vmid 1.46 V with body effect, 30.5 ohm at 1.5 V

* phase 2 switches
xs3 CT G3 VMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ as s2
xs4 CB G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 21 ohm at ss, -40 C, 3.0 V, and 31.5 ohm at ss, 85 C

* flying capacitor
xcf1 CT CB sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ four of 100 pF make cfly 400 pF
xcf2 CT CB sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5
xcf3 CT CB sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5
xcf4 CT CB sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5

* bottom plate load is an estimate, not a device: 1% of cfly for metal 3 over substrate
cbottom CB VSS 4p $ about 12 aF/um2 against 2 fF/um2 of mim

* intermediate rail
xcm1 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=353.4 l=353.4 $ four of 250 pF make cmid 1 nF
xcm2 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=353.4 l=353.4
xcm3 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=353.4 l=353.4
xcm4 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=353.4 l=353.4

.ends power_stage
