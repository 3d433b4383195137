.subckt comparator CLK INP INN OUT VDD18 VSS

* clock buffer, the latch clock ckl is the inverse of CLK
xmbn ckl CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage, little crowbar on the 1 ns pin edge, drawn as two halves about the axis
xmbp ckl CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed high so ckl rises early in the falling edge

* tail, minimum length so evaluation starts on the clock edge
xmt tail ckl VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drawn as two halves, discharges the latch in time

* input pair, two halves a side for the common centroid
xm1a dp INP tail VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ area for 3 mV sigma, length flattens the hysteresis over the corners
xm1b dp INP tail VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ area for 3 mV sigma, length flattens the hysteresis over the corners
xm2a dn reference tail VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ matched to xm1a
xm2b dn reference tail VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ matched to xm1a

* hysteresis pair, each on the side that lost the last decision
xmh1 dp y tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.95 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l sets the hysteresis
xmh2 dn x tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.95 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmh1

* regenerative latch
xm3 op on dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for its offset share
xm4 on op dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm3
xm5 op on VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ little offset share
xm6 on op VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm5

* reset while CLK is high
xmr1 op ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset in 33 ns
xmr2 on ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset in 33 ns
xmr3 dp ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset in 33 ns
xmr4 dn ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset in 33 ns

* equal inverters on op and on
xmip opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ equal load on op and on
xmipp opb op VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise into the latch
xmin onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ equal load on op and on
xminp onb on VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise into the latch

* set-reset latch, x high once INP was above INN
xmxp x op VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ sets x in one stage from op
xmyp y on VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ sets y in one stage from on
xmx1n x onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears x, drives the hysteresis gate
xmy1n y opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears y, drives the hysteresis gate
xmx2p x y VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak against xmx1n
xmx2n x y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak against xmxp
xmy2p y x VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak against xmy1n
xmy2n y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak against xmyp

* output driver
xmon OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one hd gate input and its wire
xmop OUT x VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one hd gate input and its wire

* inn resistance, four divider units
xri1 INN ri1 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xri2 ri1 ri2 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xri3 ri2 ri3 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xri4 ri3 reference VSS sky130_fd_pr__res_high_po w=0.35 l=66

* inn capacitance, the divider's on inp
* the same units as on INP, so each evaluation's kickback moves both inputs alike
xcb1 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb4 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb5 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb6 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb7 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb8 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb9 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb10 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb11 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb12 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb13 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb14 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb15 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb16 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb17 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb18 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb19 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb20 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb21 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb22 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb23 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb24 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb25 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb26 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb27 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb28 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb29 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb30 reference VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends comparator
