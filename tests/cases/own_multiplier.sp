.subckt unit a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit

.subckt own_multiplier a b
xonce a b unit
xtwice a b unit m=2
xkit a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends own_multiplier
