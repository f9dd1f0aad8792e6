.subckt no_width P_A N_A B
XA1 P_A N_A B sky130_fd_pr__res_high_po l=9.2
.ends no_width
