* three upstream terminals, a resistor and two capacitor plates, on branches to one downstream terminal
.subckt nodes_three line_p line_n s2_ip vss
X1 line_p s1_ip__a1 vss sky130_fd_pr__res_high_po_1p41 l=9.2
X2 s1_ip__a2 line_n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 s1_ip__a3 line_n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 s1_ip__d s2_ip vss sky130_fd_pr__res_high_po_1p41 l=9.2
R1 s1_ip__a1 s1_ip__m 2
R2 s1_ip__a2 s1_ip__m 4
R3 s1_ip__a3 s1_ip__m 8
R4 s1_ip__m s1_ip__d 1.5
.ends
