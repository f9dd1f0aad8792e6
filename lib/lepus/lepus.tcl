namespace eval lepus {
    variable here [file dirname [file normalize [info script]]]
    variable kit sky130A
}

foreach part {bins devices validate draw route cell guardring spice groups row pair quad device mirror resarray caparray geometry extract check} {
    source [file join $lepus::here $part.tcl]
}
unset part
