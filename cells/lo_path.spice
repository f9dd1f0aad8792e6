.include params.spice

.subckt lo_path lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n vbias gate_ip gate_in gate_qp gate_qn vss

* coupling capacitors, top plate on the line
xcoupling line_p lo_p line_n lo_n vss coupling_cap

* bias onto both lines
xisolation vbias line_p vbias line_n vss isolation_res

* Polyphase branches A B C D end on the phases ip qp in qn. Branch m has
* its resistor from input m and its capacitor from input m + 1, the
* capacitor's bottom plate on the input side.
xstage1_res line_p s1_ip line_p s1_qp line_n s1_in line_n s1_qn vss pp_stage1_res
xstage1_cap s1_ip line_p s1_qp line_n s1_in line_n s1_qn line_p vss pp_stage1_cap
xstage2_res s1_ip s2_ip s1_qp s2_qp s1_in s2_in s1_qn s2_qn vss pp_stage2_res
xstage2_cap s2_ip s1_qp s2_qp s1_in s2_in s1_qn s2_qn s1_ip vss pp_stage2_cap
xstage3_res s2_ip s3_ip s2_qp s3_qp s2_in s3_in s2_qn s3_qn vss pp_stage3_res
xstage3_cap s3_ip s2_qp s3_qp s2_in s3_in s2_qn s3_qn s2_ip vss pp_stage3_cap
xstage4_res s3_ip gate_ip s3_qp gate_qp s3_in gate_in s3_qn gate_qn vss pp_stage4_res
xstage4_cap gate_ip s3_qp gate_qp s3_in gate_in s3_qn gate_qn s3_ip vss pp_stage4_cap

* baseband pins shorted to ground at RF
xbaseband bb_ip vss bb_in vss bb_qp vss bb_qn vss vss baseband_cap

* I mixer
xmi1_1 rf_p gate_ip bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi1_2 rf_p gate_ip bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi1_3 rf_p gate_ip bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi1_4 rf_p gate_ip bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi2_1 rf_n gate_in bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi2_2 rf_n gate_in bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi2_3 rf_n gate_in bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi2_4 rf_n gate_in bb_ip vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi3_1 rf_n gate_ip bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi3_2 rf_n gate_ip bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi3_3 rf_n gate_ip bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi3_4 rf_n gate_ip bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi4_1 rf_p gate_in bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi4_2 rf_p gate_in bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi4_3 rf_p gate_in bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmi4_4 rf_p gate_in bb_in vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}

* Q mixer with its outputs crossed, so Q lagging I gives the upper sideband
xmq1_1 rf_n gate_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq1_2 rf_n gate_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq1_3 rf_n gate_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq1_4 rf_n gate_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq2_1 rf_p gate_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq2_2 rf_p gate_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq2_3 rf_p gate_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq2_4 rf_p gate_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq3_1 rf_p gate_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq3_2 rf_p gate_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq3_3 rf_p gate_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq3_4 rf_p gate_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq4_1 rf_n gate_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq4_2 rf_n gate_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq4_3 rf_n gate_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}
xmq4_4 rf_n gate_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}

.ends lo_path
