* pMOS pair and mirror deck for the worst-mismatch script

x1 da1 db1 gatep gatep supply supply 0 pair_pfet01v8lvt_cc_w1_l0p35_f2
x2 dr2 do2 supply supply 0 mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5

.end
