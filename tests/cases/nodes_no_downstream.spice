* s1_ip reaches the first stage's resistor only
.subckt nodes_no_downstream line_p vss
X1 line_p s1_ip__a vss sky130_fd_pr__res_high_po_1p41 l=9.2
R1 s1_ip__a s1_ip__b 2.5
.ends
