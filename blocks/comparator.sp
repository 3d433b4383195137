.subckt comparator CLK INP INN OUT VDD18 VSS

* clock buffer, three stages so the latch clock is the inverse of CLK with sharp edges
xmb1n ck1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p ck1 CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n ck2 ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p ck2 ck1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* last stage doubled for the tail and four reset gates
xmb3n ckl ck2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb3p ckl ck2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tail, minimum length so evaluation starts on the clock edge
xmt tail ckl VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input pair, 4/1.5 um a side in two halves for a common-centroid layout (2.2 mV pair sigma)
xm1a dp INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b dp INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a dn reference tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b dn reference tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis pair, mos capacitors switched in on the side that lost the last decision
* the minimum nmos pair alone gives 9 to 17 mV from slow_cold to fast_hot. the weaker pmos
* pair works the other way, mostly at the fast corner, and holds the total near 6 to 8 mV
xmh1 x op x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2 y on y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh3 x op x VDD18 sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmh4 y on y VDD18 sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* regenerative latch, l 0.3 um for matching at a 1.2 ns decision
xm3 op on dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 on op dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 op on VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 on op VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while CLK is high, small since the reset phase lasts 33 ns
xmr1 op ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 on ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr3 dp ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr4 dn ckl VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* minimum inverters give op and on equal loads. a nand latch on op and on loaded
* them by its state and added about 50 mV of hysteresis
xmip opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipp opb op VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminp onb on VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor latch, x high once INP was above INN, pmos doubled for the stack
xmx1p sx onb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx2p x y sx VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx1n x onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2n x y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy1p sy opb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmy2p y x sy VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmy1n y opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmy2n y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver, one hd gate input and a short wire
xmon OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop OUT x VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads, removed once the layout is extracted
cwdp dp VSS 1f
cwdn dn VSS 1f
cwop op VSS 1f
cwon on VSS 1f
cwtail tail VSS 1f
cwckl ckl VSS 2f
cwx x VSS 1f
cwy y VSS 1f

* source impedance on INN equal to the divider's on INP, so the kick and its recovery are
* common mode. four divider units (242 kohm) and the 10 kohm outside match its 248 kohm
xri1 INN ri1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xri2 ri1 ri2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xri3 ri2 ri3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xri4 ri3 reference VSS sky130_fd_pr__res_high_po w=0.35 l=60

* 6.2 pF, the divider's 30 capacitor units. top plate on the gate, metal 3 plate on VSS
xcb reference VSS sky130_fd_pr__cap_mim_m3_1 w=55.44 l=55.44

.ends comparator
