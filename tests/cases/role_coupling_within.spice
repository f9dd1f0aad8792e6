* two branches of a polyphase role cell, for the coupling check
.subckt two_branch P_A N_A P_B N_B B
X0 P_A N_A B sky130_fd_pr__res_high_po_1p41 l=9.2
X1 P_B B_1 B sky130_fd_pr__res_high_po_1p41 l=4.6
X2 B_1 N_B B sky130_fd_pr__res_high_po_1p41 l=4.6
X3 B B B sky130_fd_pr__res_high_po_1p41 l=9.2
Cw0 B N_A 5e-15
Cw1 P_A N_A 5e-15
Cw2 P_A P_B 5e-15
Cw3 N_A N_B 6e-16
Cw4 N_B N_A 3.999e-16
Cw5 N_A B_1 9e-16
.ends two_branch
