package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch roles]
set cases [file join $::root tests cases]
source [file join $::root layout roles.tcl]

set passive_names {
    pp_stage1_res pp_stage1_cap pp_stage2_res pp_stage2_cap pp_stage3_res pp_stage3_cap
    pp_stage4_res pp_stage4_cap coupling_cap baseband_cap isolation_res feed_res
    bypass_cap decoupling_cap
}
set mixer_names {mixer_i mixer_q}
set role_names [concat $passive_names $mixer_names]

proc subcircuit_ports {cell} {
    global out
    if {![regexp -line {^\.subckt \S+ (.*)$} [read_text $out/spice/$cell.spice] -> ports]} {
        error "roles: $out/spice/$cell.spice has no .subckt line"
    }
    return $ports
}

# Units as {kind ends}: kind is a list of "model w l bulk" items, ends the two
# terminal nets, sorted for a resistor and top plate first for a MIM unit.
# The extraction lists a resistor as {substrate body end end} and a MIM
# unit with a substrate named None.
proc extracted_role_units {cell} {
    set units {}
    foreach device [extracted_devices $::out $cell] {
        set model [dict get $device model]
        set nets [dict get $device nets]
        set size "$model [dict get $device w] [dict get $device l]"
        if {[string match *cap_mim* $model]} {
            lappend units [list [list "$size -"] [lsearch -all -inline -not -exact $nets None]]
        } else {
            lappend units [list [list "$size [lindex $nets 0]"] [lsort [lrange $nets 2 3]]]
        }
    }
    return $units
}

proc listed_role_units {cell} {
    global out
    set units {}
    foreach device [lepus::spice_devices $out/spice/$cell.spice] {
        set model [dict get $device model]
        set nets [dict get $device nets]
        set size "$model [dict get $device w] [dict get $device l]"
        if {[string match *cap_mim* $model]} {
            lappend units [list [list "$size -"] $nets]
        } else {
            lappend units [list [list "$size [lindex $nets 2]"] [lsort [lrange $nets 0 1]]]
        }
    }
    return $units
}

# Joins units in series through every net that is no port and touches
# exactly two unit ends, as LVS does, so that a chain compares by its ports
# whatever names the extraction gives its inner nets. A net that is no port
# and touches any other count of ends is left standing and fails the match.
proc series_joined {units ports} {
    while 1 {
        set ends [dict create]
        set index 0
        foreach unit $units {
            foreach net [lindex $unit 1] {
                if {$net ni $ports} {
                    dict lappend ends $net $index
                }
            }
            incr index
        }
        set inner ""
        dict for {net touching} $ends {
            if {[llength $touching] == 2 && [lindex $touching 0] != [lindex $touching 1]} {
                set inner $net
                break
            }
        }
        if {$inner eq ""} {
            return [lsort [lmap unit $units {list [lsort [lindex $unit 0]] [lindex $unit 1]}]]
        }
        lassign [dict get $ends $inner] first second
        set kind [concat [lindex $units $first 0] [lindex $units $second 0]]
        set outer {}
        foreach index [list $first $second] {
            set nets [lindex $units $index 1]
            lappend outer [lindex $nets [expr {1 - [lsearch -exact $nets $inner]}]]
        }
        set units [lreplace $units $second $second]
        set units [lreplace $units $first $first [list $kind [lsort $outer]]]
    }
}

proc compare_role_with_extraction {cell} {
    set ports [subcircuit_ports $cell]
    set drawn [series_joined [extracted_role_units $cell] $ports]
    set listed [series_joined [listed_role_units $cell] $ports]
    if {$drawn ne $listed} {
        return "layout: $drawn\nsubcircuit: $listed"
    }
    return [list [llength [listed_role_units $cell]] units match]
}

# Group of every used unit from the extraction, found from the port that
# its chain reaches, and the count of groups and of distinct group centroids.
# Units have one size and orientation, so corners stand for centres, and
# sums are cross-multiplied by the group sizes to stay exact.
proc role_centroids {cell} {
    set ports [subcircuit_ports $cell]
    set units {}
    foreach device [extracted_devices $::out $cell] {
        set nets [lsearch -all -inline -not -exact [dict get $device nets] None]
        if {![string match *cap_mim* [dict get $device model]]} {
            set nets [lrange $nets 2 3]
        }
        if {[lsort -unique $nets] eq "B"} continue
        lappend units [list [dict get $device x] [dict get $device y] $nets]
    }
    set owner [dict create]
    set changed 1
    while {$changed} {
        set changed 0
        set index 0
        foreach unit $units {
            if {![dict exists $owner $index]} {
                foreach net [lindex $unit 2] {
                    if {[regexp {^[PN]_(\S+)$} $net -> group] && $net in $ports} {
                        dict set owner $index $group
                    } elseif {[dict exists $owner inner,$net]} {
                        dict set owner $index [dict get $owner inner,$net]
                    }
                }
                if {[dict exists $owner $index]} {
                    set changed 1
                    foreach net [lindex $unit 2] {
                        if {$net ni $ports} {
                            dict set owner inner,$net [dict get $owner $index]
                        }
                    }
                }
            }
            incr index
        }
    }
    set sums [dict create]
    set index 0
    foreach unit $units {
        if {![dict exists $owner $index]} {
            error "roles: a unit of $cell at [lrange $unit 0 1] reaches no port"
        }
        dict update sums [dict get $owner $index] sum {
            lassign [expr {[info exists sum] ? $sum : {0 0 0}}] x y count
            set sum [list [expr {$x + [lindex $unit 0]}] [expr {$y + [lindex $unit 1]}] [incr count]]
        }
        incr index
    }
    set total 1
    dict for {group sum} $sums {
        set total [expr {$total * [lindex $sum 2]}]
    }
    set centroids {}
    dict for {group sum} $sums {
        lassign $sum x y count
        lappend centroids [list [expr {$x * $total / $count}] [expr {$y * $total / $count}]]
    }
    return [list [dict size $sums] [llength [lsort -unique $centroids]]]
}

# the role table evaluated on another parameter dict
proc calls_with {path} {
    set saved $lepus::params
    try {
        source $path
        return [roles::calls]
    } finally {
        set lepus::params $saved
    }
}

proc build_with {path} {
    global out
    set saved $lepus::params
    try {
        source $path
        return [roles::build [file join $out refused]]
    } finally {
        set lepus::params $saved
    }
}

test roles-build-1 {every role cell is built under its role name} {
    roles::build $out
} [list {*}$role_names]

foreach cell $passive_names {
    test roles-extract-$cell "$cell lists exactly the units that extraction finds" {
        lindex [compare_role_with_extraction $cell] end
    } match
}

foreach cell $mixer_names {
    test roles-extract-$cell "$cell lists exactly the devices that extraction finds" {
        global out
        set drawn [ends_and_sizes [extracted_devices $out $cell]]
        set listed [ends_and_sizes [lindex [lepus::subcircuit_devices $out/spice/$cell.spice] 0]]
        expr {$drawn eq $listed ? "match" : "layout: $drawn\nsubcircuit: $listed"}
    } match
}

test roles-centroid-1 {the groups of every passive role cell share one centroid} {
    lmap cell $passive_names {
        list $cell {*}[role_centroids $cell]
    }
} {{pp_stage1_res 4 1} {pp_stage1_cap 4 1} {pp_stage2_res 4 1} {pp_stage2_cap 4 1} {pp_stage3_res 4 1} {pp_stage3_cap 4 1} {pp_stage4_res 4 1} {pp_stage4_cap 4 1} {coupling_cap 2 1} {baseband_cap 4 1} {isolation_res 2 1} {feed_res 1 1} {bypass_cap 1 1} {decoupling_cap 1 1}}

test roles-centroid-2 {the mixer quads pass the layout rule check, their four devices on one centroid} {
    global out
    lmap cell $mixer_names {
        list $cell [check_cell $out $cell] [check_failures $out $cell]
    }
} {{mixer_i 1 {}} {mixer_q 1 {}}}

test roles-ports-1 {polyphase cells carry one port pair a phase, then B} {
    lmap cell {pp_stage1_res pp_stage4_res pp_stage1_cap pp_stage4_cap} {subcircuit_ports $cell}
} [lrepeat 4 {P_A N_A P_B N_B P_C N_C P_D N_D B}]

test roles-ports-2 {ports of the other role cells} {
    lmap cell {coupling_cap baseband_cap isolation_res feed_res bypass_cap decoupling_cap} {
        subcircuit_ports $cell
    }
} {{P_P N_P P_N N_N B} {P_IP N_IP P_IN N_IN P_QP N_QP P_QN N_QN B} {P_P N_P P_N N_N B} {P_A N_A B} {P_A N_A B} {P_A N_A B}}

test roles-ports-3 {the mixer quads carry a drain, gate and source port a device, then B} {
    lmap cell $mixer_names {subcircuit_ports $cell}
} [lrepeat 2 {D_A D_B D_C D_D G_A G_B G_C G_D S_A S_B S_C S_D B}]

test roles-properties-1 {every cell is common-centroid; dummies on all but the large capacitors} {
    global out
    lmap cell $role_names {
        load [file normalize $out/mag/$cell.mag] -silent
        list $cell [property lepus_pattern] [property lepus_dummies]
    }
} {{pp_stage1_res cc 1} {pp_stage1_cap cc 1} {pp_stage2_res cc 1} {pp_stage2_cap cc 1} {pp_stage3_res cc 1} {pp_stage3_cap cc 1} {pp_stage4_res cc 1} {pp_stage4_cap cc 1} {coupling_cap cc 0} {baseband_cap cc 0} {isolation_res cc 1} {feed_res cc 1} {bypass_cap cc 0} {decoupling_cap cc 0} {mixer_i cc 1} {mixer_q cc 1}}

# The recorded options and the extracted devices both follow lib/params.tcl,
# whose sizes are in um.
test roles-mixer-1 {the quads are drawn with the mixer's finger width, length and finger count} {
    global out
    set params [read_params [file join $::root lib params.tcl]]
    set w [dict get $params mixer_finger_width]
    set l [dict get $params mixer_length]
    set fingers [dict get $params mixer_fingers]
    set wrong {}
    foreach cell $mixer_names {
        load [file normalize $out/mag/$cell.mag] -silent
        set options [lrange [property lepus_parameters] 1 end]
        foreach {option value} [list -device nfet_01v8_lvt -w $w -l $l -fingers $fingers] {
            set built [expr {[dict exists $options $option] ? [dict get $options $option] : "none"}]
            if {$built ne $value && !([string is double -strict $built] && $built == $value)} {
                lappend wrong "$cell records $option $built, lib/params.tcl gives $value"
            }
        }
        set devices [lmap device [extracted_devices $out $cell] {
            if {[lepus::is_dummy $device]} continue
            list [dict get $device model] [dict get $device w] [dict get $device l] [lindex [dict get $device nets] 1]
        }]
        set gates [lsort -unique [lmap device $devices {lindex $device 3}]]
        set sizes [lsort -unique [lmap device $devices {lrange $device 0 2}]]
        set expected [list sky130_fd_pr__nfet_01v8_lvt [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
        if {$sizes ne [list $expected] || $gates ne {G_A G_B G_C G_D} || [llength $devices] != 4 * $fingers} {
            lappend wrong "$cell extracts [llength $devices] devices of $sizes on gates $gates"
        }
    }
    set wrong
} {}

test roles-drc-1 {the capacitor roles with paired, wide or strapped tracks are clean in Magic's full rules} {
    global out
    lmap cell [dict keys $roles::wiring] {
        list $cell [drc_errors $out/mag/$cell.mag]
    }
} {{coupling_cap 0} {pp_stage1_cap 0} {pp_stage2_cap 0} {pp_stage3_cap 0} {pp_stage4_cap 0}}

# a series group of n units has n - 1 links, a parallel group none
test roles-series-1 {the subcircuit of every resistor role has one inner net a series link} {
    set wrong {}
    foreach call [roles::calls] {
        set options [lrange $call 2 end]
        if {[lindex $call 1] ne "resarray"} continue
        set cell [lindex $call 0]
        set links 0
        if {[dict get $options -connect] eq "series"} {
            set links [expr {[llength [dict get $options -groups]] * ([dict get $options -units] - 1)}]
        }
        set ports [subcircuit_ports $cell]
        set inner {}
        foreach unit [listed_role_units $cell] {
            foreach net [lindex $unit 1] {
                if {$net ni $ports} {
                    lappend inner $net
                }
            }
        }
        if {[llength [lsort -unique $inner]] != $links} {
            lappend wrong "$cell has [llength [lsort -unique $inner]] inner nets, not $links"
        }
    }
    set wrong
} {}

test roles-params-1 {a parameter file without a unit side is refused by name} -body {
    calls_with [file join $cases roles_params_missing.tcl]
} -returnCodes error -result {roles: lib/params.tcl has no stage1_capacitor_unit_side}

test roles-params-2 {a series flag other than 0 or 1 is refused} -body {
    calls_with [file join $cases roles_params_series.tcl]
} -returnCodes error -result {roles: stage1_resistor_series is "2", not 0 or 1}

test roles-params-3 {a word for a unit count is refused by the generator} -body {
    build_with [file join $cases roles_params_garbled.tcl]
} -returnCodes error -result {lepus: -units "eight" is not a whole number}

test roles-params-4 {series flag 1 chains the stage, 0 joins it in parallel} {
    lmap path {roles_params_series_at.tcl roles_params_parallel_at.tcl} {
        lsearch -inline [lindex [calls_with [file join $cases $path]] 0] series
    }
} {series {}}

cleanupTests
