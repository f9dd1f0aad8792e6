* one coupling capacitor unit from lo_p to line_p and one first-stage unit
.subckt nodes_coupling lo_p line_p s1_qn vss
X1 line_p lo_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 s1_qn line_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
