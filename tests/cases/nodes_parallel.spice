* two pieces in parallel between the first stage's resistor and the second's
.subckt nodes_parallel line_p s2_ip vss
X1 line_p s1_ip__a vss sky130_fd_pr__res_high_po_1p41 l=9.2
X2 s1_ip__c s2_ip vss sky130_fd_pr__res_high_po_1p41 l=9.2
R1 s1_ip__a s1_ip__c 3
R2 s1_ip__a s1_ip__c 6
.ends
