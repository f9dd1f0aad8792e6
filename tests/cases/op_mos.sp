* quad, mirror and device operating-point deck for the worst-mismatch script

x1 da1 db1 dc1 dd1 gate gate gate gate 0 0 0 0 0 quad_nfet01v8lvt_w1_l0p15_f2
x2 dr2 do2 0 0 mirror_nfet01v8lvt_cc_w1_l0p15_f2_r4
x3 da3 gate 0 0 device_nfet01v8lvt_w1_l0p15_f2

.end
