# lib/params.tcl with the first stage in series
source [file join $::root lib params.tcl]
dict set lepus::params stage1_resistor_series 1
