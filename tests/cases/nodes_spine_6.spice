* 6 equal units on a spine of 1 ohm segments, fed at its end
.subckt nodes_spine_6 P_A N_A B
R0 P_A P_A__s1 1
R1 P_A__s1 P_A__s2 1
R2 P_A__s2 P_A__s3 1
R3 P_A__s3 P_A__s4 1
R4 P_A__s4 P_A__s5 1
R5 P_A__s5 P_A__s6 1
X1 P_A__s1 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 P_A__s2 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 P_A__s3 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 P_A__s4 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 P_A__s5 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 P_A__s6 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
