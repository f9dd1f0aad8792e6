bias of the LO tile at the operating point

xdut lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n iref vbias gate_ip gate_in gate_qp gate_qn vdd 0 lo_tile

vdd vdd 0 {vdd}
iref iref 0 dc 10u
rlo_p lo_p 0 50
rlo_n lo_n 0 50
vbb_ip bb_ip 0 dc 0
vbb_in bb_in 0 dc 0
vbb_qp bb_qp 0 dc 0
vbb_qn bb_qn 0 dc 0
vrf_p rf_p 0 dc 0
vrf_n rf_n 0 dc 0

.control
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
echo "gate gate_ip $&v(gate_ip)"
echo "gate gate_in $&v(gate_in)"
echo "gate gate_qp $&v(gate_qp)"
echo "gate gate_qn $&v(gate_qn)"
echo "level vbias $&v(vbias)"
.endc
.end
