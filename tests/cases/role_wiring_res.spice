* two resistor branches, for the wiring table
.subckt two_res P_A N_A P_B N_B B
X0 P_A N_A B sky130_fd_pr__res_high_po_1p41 l=9.2
X1 P_B B_1 B sky130_fd_pr__res_high_po_1p41 l=4.6
X2 B_1 N_B B sky130_fd_pr__res_high_po_1p41 l=4.6
Cw0 B P_A 1.5e-15
Cw1 N_A B 2.25e-15
Cw2 B N_A 5e-16
Cw3 P_B B 3e-15
Cw4 B N_B 1e-15
Cw5 B B_1 7e-15
Cw6 N_A N_B 9e-15
.ends two_res
