# lib/params.tcl with the first stage in parallel
source [file join $::root lib params.tcl]
dict set lepus::params stage1_resistor_series 0
