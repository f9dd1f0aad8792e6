# lib/params.tcl with a word for the first stage's resistor units
source [file join $::root lib params.tcl]
dict set lepus::params stage1_resistor_units eight
