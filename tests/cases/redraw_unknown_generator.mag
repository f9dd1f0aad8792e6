magic
tech sky130A
timestamp 0
<< properties >>
string lepus_kind ladder
string lepus_parameters ladder -w 1 -l 0.15
string lepus_ring 1
<< end >>
