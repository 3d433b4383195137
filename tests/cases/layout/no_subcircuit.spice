X0 A C B B sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.75 M=4
