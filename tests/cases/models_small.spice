* two bins of one device and one of another, for the bin table reader
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model nlowvt_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
.model nshortesd_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 4E-6
+ wmax = 1.01E-4 version = 4.5
.ends sky130_fd_pr__nfet_03v3_nvt
