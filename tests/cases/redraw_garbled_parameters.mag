magic
tech sky130A
timestamp 0
<< properties >>
string lepus_kind pair
string lepus_parameters pair -device {nfet_01v8_lvt -w 1
string lepus_ring 1
<< end >>
