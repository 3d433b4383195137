xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10
