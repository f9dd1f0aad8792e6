* 1 equal units on a spine of 1 ohm segments, fed at its end
.subckt nodes_spine_1 P_A N_A B
R0 P_A P_A__s1 1
X1 P_A__s1 N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
