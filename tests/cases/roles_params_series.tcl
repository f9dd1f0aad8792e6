# lib/params.tcl with a first-stage series flag out of range
source [file join $::root lib params.tcl]
dict set lepus::params stage1_resistor_series 2
