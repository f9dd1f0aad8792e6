.include lo_path.spice
.include lo_bias.spice

.subckt lo_tile lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n iref vbias gate_ip gate_in gate_qp gate_qn vdd vss
xpath lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n vbias gate_ip gate_in gate_qp gate_qn vss lo_path
xbias vdd iref vbias vss lo_bias
.ends lo_tile
