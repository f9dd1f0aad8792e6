.subckt garbled D_A D_B G_A G_B S B
XA1 D_A G_A S B sky130_fd_pr__nfet_01v8_lvt width=1 l=0.15
.ends garbled
