namespace eval lepus {}
set lepus::params [dict create]
dict set lepus::params mixer_width 5
