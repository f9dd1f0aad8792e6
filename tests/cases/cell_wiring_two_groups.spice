* two MIM groups of one unit each, a 2 ohm and a 3 ohm plate lead, the
* top plates 4 fF and 6 fF to B, 0.5 fF and 0.25 fF between the groups
* and 9 fF across group A's own unit
.subckt cell_wiring_two_groups P_A N_A P_B N_B B
R0 P_A P_A__u 2
R1 P_B P_B__u 3
X1 P_A__u N_A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 P_B__u N_B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 P_A B 3e-15
C1 P_A__u B 1e-15
C2 B P_B 6e-15
C3 P_A N_B 0.5e-15
C4 N_A P_B 0.25e-15
C5 P_A N_A 9e-15
.ends
