.include params.spice

.subckt lo_bias vdd iref vbias vss

* reference diode
xref_1 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xref_2 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xref_3 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xref_4 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}

* source into the replica
xsource_1 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_2 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_3 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_4 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_5 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_6 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_7 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_8 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_9 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_10 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_11 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_12 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_13 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_14 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_15 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_16 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_17 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_18 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_19 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_20 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_21 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_22 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_23 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_24 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_25 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_26 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_27 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_28 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_29 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}
xsource_30 replica iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={bias_unit_w} l={bias_unit_l}

* replica of one mixer device
xreplica_1 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xreplica_2 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xreplica_3 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xreplica_4 replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}

xfeed replica vbias vss feed_res
xbypass vbias vss vss bypass_cap
xdecoupling iref vdd vss decoupling_cap

.ends lo_bias
