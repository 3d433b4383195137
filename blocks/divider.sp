.subckt divider VMID VFB VSS

* upper string, 9 of 50 units, VFB at 1.2 V for VMID 1.4634 V
* 66.6 kohm units, the comparator's on INN, 3.3 Mohm in all
* drawn in one row among the lower units, with two shorted dummies
xrt1 VMID t1 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrt9 t8 VFB VSS sky130_fd_pr__res_high_po w=0.35 l=66

* lower string, 41 units
xrb1 VFB b1 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb6 b5 b6 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb7 b6 b7 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb8 b7 b8 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb9 b8 b9 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb10 b9 b10 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb11 b10 b11 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb12 b11 b12 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb13 b12 b13 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb14 b13 b14 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb15 b14 b15 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb16 b15 b16 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb17 b16 b17 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb18 b17 b18 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb19 b18 b19 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb20 b19 b20 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb21 b20 b21 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb22 b21 b22 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb23 b22 b23 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb24 b23 b24 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb25 b24 b25 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb26 b25 b26 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb27 b26 b27 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb28 b27 b28 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb29 b28 b29 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb30 b29 b30 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb31 b30 b31 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb32 b31 b32 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb33 b32 b33 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb34 b33 b34 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb35 b34 b35 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb36 b35 b36 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb37 b36 b37 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb38 b37 b38 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb39 b38 b39 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb40 b39 b40 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xrb41 b40 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=66

* upper capacitor, 26 units of 10 x 10 um
* 22.8 units would match the time constants of the bare strings, and three more offset the
* comparator's gates and the strings' capacitance to substrate on VFB
* top plates on VFB, so the metal 3 plates load VMID and VSS
xct1 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct2 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct3 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct4 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct5 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct6 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct7 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct8 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct9 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct10 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct11 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct12 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct13 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct14 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct15 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct16 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct17 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct18 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct19 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct20 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct21 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct22 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct23 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct24 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct25 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct26 VFB VMID sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* lower capacitor, 5 units, 1 pF against the strings' 60 fF to substrate
xcb1 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb4 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb5 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends divider
