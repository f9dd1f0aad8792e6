* two capacitor branches, for the wiring table
.subckt two_cap P_A N_A P_B N_B B
X0 P_A N_A sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 P_B N_B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 B B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 B P_A 1e-14
Cw1 B N_A 2e-14
Cw2 B P_B 3e-14
Cw3 B N_B 4e-14
Cw4 P_A N_A 6e-15
.ends two_cap
