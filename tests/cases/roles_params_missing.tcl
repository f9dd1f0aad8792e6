# lib/params.tcl without the first stage's capacitor unit side
source [file join $::root lib params.tcl]
dict unset lepus::params stage1_capacitor_unit_side
