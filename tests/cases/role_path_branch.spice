* a flat lo_path with resistance, couplings across two branches above the bound
.subckt lo_path lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n vbias gate_ip gate_in gate_qp gate_qn vss
X0 line_p s1_ip vss sky130_fd_pr__res_high_po_1p41 l=9.2
X1 line_n__n1 s1_qp vss sky130_fd_pr__res_high_po_1p41 l=9.2
X2 s1_ip line_p__n2 sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X3 s1_qp line_n sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
Rw0 line_p line_p__n2 2.5
Rw1 line_n line_n__n1 2.5
Rfloat0 xstage1_res_B_1 0 1e15
Cw0 line_p vss 5e-14
Cw1 line_n__n1 vss 5e-14
Cw2 s1_ip vss 2e-14
Cw3 s1_qp vss 2e-14
Cw4 line_p line_p__n2 3e-15
Cw5 s1_ip xstage1_res_B_1 4e-15
Cw6 s1_ip s1_qp 0.5e-15
Cw8 line_p s1_ip 5e-15
Cw9 s1_qp line_n 5e-15
Cw7 line_p line_n 2e-16
.ends lo_path
