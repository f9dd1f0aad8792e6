package require tcltest
namespace import -force tcltest::*

proc schematic_text {name} {
    set channel [open [file join $::root cells $name.spice]]
    set text [read $channel]
    close $channel
    return $text
}

namespace eval files {
    source [file join $::root benches files.tcl]
}

proc schematic_params {} {
    files::read_params [file join $::root lib params.tcl]
}

# Device lines of a schematic as {name d g s b model w l}, for one prefix.
proc mos_lines {name prefix} {
    set devices {}
    foreach line [split [schematic_text $name] \n] {
        if {![string match ${prefix}* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "unparsed device line in $name: $line"
        }
        lassign $fields device d g s b model w l
        lappend devices [list [regsub {_\d+$} $device {}] $d $g $s $b $model $w $l]
    }
    return $devices
}

proc finger_counts {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts [lindex $device 0]
    }
    return $counts
}

test schematic-mixer-1 {each of the eight mixer devices has the sizing script's finger count} {
    set fingers [dict get [schematic_params] mixer_fingers]
    set counts [finger_counts [mos_lines lo_path xm]]
    list [dict size $counts] [lsort -unique [dict values $counts]]
} [list 8 [dict get [schematic_params] mixer_fingers]]

test schematic-mixer-2 {every mixer finger takes the sizing script's width and length} {
    lsort -unique [lmap device [mos_lines lo_path xm] {lrange $device 5 7}]
} {{sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}}}

# rf_p must carry bb_i times the I LO and minus bb_q times the Q LO (review R13).
test schematic-mixer-3 {the Q mixer's outputs are crossed onto rf_p and rf_n} {
    set paths {}
    foreach device [lsort -unique [lmap device [mos_lines lo_path xm] {lrange $device 1 3}]] {
        lassign $device drain gate source
        if {$drain eq "rf_p"} {
            lappend paths "$gate $source"
        }
    }
    lsort $paths
} {{gate_in bb_in} {gate_ip bb_ip} {gate_qn bb_qp} {gate_qp bb_qn}}

test schematic-bias-1 {reference, source and replica carry the sizing script's unit and finger counts} {
    set params [schematic_params]
    set counts [finger_counts [concat [mos_lines lo_bias xref] [mos_lines lo_bias xsource] [mos_lines lo_bias xreplica]]]
    expr {[dict get $counts xref] == [dict get $params bias_reference_units]
        && [dict get $counts xsource] == [dict get $params bias_source_units]
        && [dict get $counts xreplica] == [dict get $params mixer_fingers]}
} 1

test schematic-bias-2 {the replica is drawn like one mixer device} {
    lsort -unique [lmap device [mos_lines lo_bias xreplica] {lrange $device 1 7}]
} {{replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w={mixer_finger_width} l={mixer_length}}}

test schematic-ports-1 {the tile has the ports of the plan} {
    regexp -line {^\.subckt lo_tile (.*)$} [schematic_text lo_tile] -> ports
    lsort $ports
} [lsort {lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n iref vbias gate_ip gate_in gate_qp gate_qn vdd vss}]

test schematic-ideal-1 {no schematic holds an ideal element or an m= multiplier} {
    set found {}
    foreach name {lo_path lo_bias lo_tile} {
        foreach line [split [schematic_text $name] \n] {
            if {[regexp -nocase {^[rclvigefhkb]} $line] || [regexp -nocase {\sm\s*=} $line]} {
                lappend found "$name: $line"
            }
        }
    }
    set found
} {}

cleanupTests
