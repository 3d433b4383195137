.subckt mim_test A B
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
xc2 A B sky130_fd_pr__cap_mim_m3_1
+ w=20 l=30
* xc3 A B sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3
xm1 A B B B sky130_fd_pr__nfet_01v8 w=100 l=100 ad=1 as=1 pd=1 ps=1
.ends mim_test
