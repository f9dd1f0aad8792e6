* a bin without wmax, which the reader must refuse
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt
