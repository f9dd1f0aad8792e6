* a capacitor line without its value
.subckt cell_wiring_garbled P_A N_A B
X1 P_A N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 P_A B
.ends
