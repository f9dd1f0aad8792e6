magic
tech sky130A
timestamp 0
<< properties >>
string lepus_kind pair
string lepus_ring 1
<< end >>
