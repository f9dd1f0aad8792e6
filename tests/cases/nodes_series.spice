* two pieces in series between the first stage's resistor and the second's
.subckt nodes_series line_p s2_ip vss
X1 line_p s1_ip__a vss sky130_fd_pr__res_high_po_1p41 l=9.2
X2 s1_ip__c s2_ip vss sky130_fd_pr__res_high_po_1p41 l=9.2
R1 s1_ip__a s1_ip__b 2.5
R2 s1_ip__b s1_ip__c 7.25
C1 s1_ip__b vss 1e-15
.ends
