namespace eval lepus {}
set lepus::params [dict create]
dict set lepus::params gate_bias_nominal 0,7136
