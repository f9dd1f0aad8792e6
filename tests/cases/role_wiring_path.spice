.subckt small_path line_p line_n s1_ip s1_qp gate vss
xres line_p s1_ip line_n s1_qp vss two_res
xcap s1_ip line_n s1_qp line_p vss two_cap
xmixer vss gate s1_ip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends small_path
