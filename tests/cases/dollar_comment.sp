.subckt dollar_comment a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m=2 would be a slip on a cell
xm2 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dollar_comment
