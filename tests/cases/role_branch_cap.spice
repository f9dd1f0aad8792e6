* two capacitor branches with unequal couplings between their own plates
.subckt pp_stage1_cap P_A N_A P_B N_B B
X0 P_A N_A sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 P_B N_B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 B P_A 1e-14
Cw1 P_A N_A 6e-15
Cw2 N_B P_B 2e-15
Cw3 P_B N_B 1e-15
Cw4 P_A N_B 5e-16
.ends pp_stage1_cap
