* array operating-point deck for the worst-mismatch script

x1 p1_1 0 p1_2 0 p1_3 0 p1_4 0 0 res_low_g4_u2
x2 p2_1 0 p2_2 0 0 cap_high_g2_u2

.end
