+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
