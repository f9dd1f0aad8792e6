noise at the bias node of the LO tile

xdut lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n iref vbias gate_ip gate_in gate_qp gate_qn vdd 0 lo_tile

vdd vdd 0 {vdd}
iref iref 0 dc 10u
vlo_p source_p 0 dc 0 ac 0.5
vlo_n source_n 0 dc 0 ac 0.5 180
rlo_p source_p lo_p 50
rlo_n source_n lo_n 50
vbb_ip bb_ip 0 dc 0
vbb_in bb_in 0 dc 0
vbb_qp bb_qp 0 dc 0
vbb_qn bb_qn 0 dc 0
vrf_p rf_p 0 dc 0
vrf_n rf_n 0 dc 0

.control
noise v(vbias) vlo_p lin 1 100k 100k
setplot noise1
let vn_bias_nv = onoise_spectrum * 1e9
echo "vn_bias_nv = $&vn_bias_nv"
.endc
.end
