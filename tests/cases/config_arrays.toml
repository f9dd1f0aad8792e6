include = "signoff/primitives.limits.toml"

[library]
cells = [
    "pair_nfet01v8lvt_cc_w1_l0p15_f2",
    "res_highpo_cc_g4_u2_ser_w1p41_l4p6",
    "cap_mim_cc_g2_u2_w4_l4",
]
layout = "build/mag/{cell}.mag"
