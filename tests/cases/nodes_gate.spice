* a gate net from the last stage's resistor to a mixer device's gate
.subckt nodes_gate s3_ip rf_p bb_ip vss
X1 s3_ip gate_ip__a vss sky130_fd_pr__res_high_po_1p41 l=9.2
X2 rf_p gate_ip__b bb_ip vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15
R1 gate_ip__a gate_ip__b 4.5
.ends
