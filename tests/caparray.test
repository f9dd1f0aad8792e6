package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch caparray]

# full Magic DRC of a generated cell
proc caparray_drc {args} {
    global out
    drc_errors $out/mag/[lepus::caparray -out $out {*}$args].mag
}

# Centroid of each group's units from extraction, as sums of the unit corners
# in nm over the group's count; all units have one size, so corners stand for
# centres. Returns the distinct centroids, cross-multiplied to stay exact.
proc group_centroids {args} {
    set cell [lepus::caparray -out $::out {*}$args]
    set sums [dict create]
    foreach device [extracted_devices $::out $cell] {
        set nets [lsearch -all -inline -not -exact [dict get $device nets] None]
        if {$nets eq {B B}} continue
        dict update sums $nets sum {
            lassign [expr {[info exists sum] ? $sum : {0 0 0}}] x y count
            set sum [list [expr {$x + [dict get $device x]}] [expr {$y + [dict get $device y]}] [incr count]]
        }
    }
    set total 1
    dict for {nets sum} $sums {
        set total [expr {$total * [lindex $sum 2]}]
    }
    set centroids {}
    dict for {nets sum} $sums {
        lassign $sum x y count
        lappend centroids [list [expr {$x * $total / $count}] [expr {$y * $total / $count}]]
    }
    return [list [dict size $sums] [llength [lsort -unique $centroids]]]
}

test caparray-rows-1 {two groups of four units fold into two rows of ABBA} {
    lepus::mim_rows cc 2 4 ""
} 2

test caparray-rows-2 {four groups of two units stay in one row} {
    lepus::mim_rows cc 4 2 ""
} 1

test caparray-rows-3 {two groups of eight units fold into a square of four rows} {
    lepus::mim_rows cc 2 8 ""
} 4

test caparray-rows-4 {interdigitated groups of three units fold into three rows} {
    lepus::mim_rows id 3 3 ""
} 3

test caparray-name-1 {the cell name carries the parameters} {
    try_build $out caparray -groups {A B C D} -units 2 -order cc -w 4 -l 4
} {built cap_mim_cc_g4_u2_w4_l4}

test caparray-name-2 {dummies other than one ring and rows other than the default are named} {
    list [try_build $out caparray -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2 -dummies 0] \
        [try_build $out caparray -groups {A B} -units 4 -order cc -w 2 -l 2 -rows 2 -dummies 2]
} {{built cap_mim_cc_g2_u8_w2_l2_r2_d0} {built cap_mim_cc_g2_u4_w2_l2_d2}}

test caparray-extract-1 {small array: the subcircuit lists the units extraction finds} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 2 -order cc -w 4 -l 4
} 18

test caparray-extract-2 {medium array, the polyphase last stage} {
    compare_with_extraction $out units_with_nets caparray -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7
} 30

test caparray-extract-3 {large units of a bypass capacitor without dummies} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 4 -order cc -w 20 -l 20 -dummies 0
} 8

test caparray-extract-4 {folded into two rows} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2
} 40

test caparray-extract-5 {unequal sides keep w across and l along the rows} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 2 -order cc -w 2 -l 3.005 -dummies 2
} 40

test caparray-extract-6 {interdigitated order} {
    compare_with_extraction $out units_with_nets caparray -groups {A B C} -units 3 -order id -w 2.005 -l 2
} 25

test caparray-drc-1 {small array is clean in Magic's full rules} {
    caparray_drc -groups {A B} -units 2 -order cc -w 4 -l 4
} 0

test caparray-drc-2 {medium array} {
    caparray_drc -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7
} 0

test caparray-drc-3 {large array without dummies} {
    caparray_drc -groups {A B} -units 4 -order cc -w 20 -l 20 -dummies 0
} 0

test caparray-drc-4 {folded into two rows} {
    caparray_drc -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2
} 0

test caparray-drc-5 {two dummy rings around unequal sides} {
    caparray_drc -groups {A B} -units 2 -order cc -w 2 -l 3.005 -dummies 2
} 0

test caparray-drc-6 {interdigitated order in three rows} {
    caparray_drc -groups {A B C} -units 3 -order id -w 2.005 -l 2
} 0

test caparray-drc-7 {least unit} {
    caparray_drc -groups {A B} -units 2 -order cc -w 2 -l 2
} 0

test caparray-drc-8 {largest unit} {
    caparray_drc -groups {A} -units 2 -order cc -w 30 -l 30 -dummies 0
} 0

test caparray-centroid-1 {small array: both groups share one centroid} {
    group_centroids -groups {A B} -units 2 -order cc -w 4 -l 4
} {2 1}

test caparray-centroid-2 {medium array: four groups share one centroid} {
    group_centroids -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7
} {4 1}

test caparray-centroid-3 {large array in two rows} {
    group_centroids -groups {A B} -units 4 -order cc -w 20 -l 20 -dummies 0
} {2 1}

test caparray-centroid-4 {folded into two rows of four passes} {
    group_centroids -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2
} {2 1}

test caparray-centroid-5 {an interdigitated row has a centroid for each group} {
    group_centroids -groups {A B} -units 2 -order id -w 2 -l 2
} {2 2}

test caparray-ports-1 {the subcircuit ports follow the layout's port order} {
    global out
    set cell [lepus::caparray -out $out -groups {A B} -units 2 -order cc -w 4 -l 4]
    set channel [open $out/spice/$cell.spice]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt \S+ (.*)$} $text -> ports
    set ext [lepus::extract_cell $out/mag/$cell.mag $out/ext]
    set channel [open $ext]
    set order {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^port "(\S+)" (\d+)} $line -> name index]} {
            lappend order [list $index $name]
        }
    }
    close $channel
    list $ports [lmap item [lsort -integer -index 0 $order] {lindex $item 1}]
} {{P_A N_A P_B N_B B} {P_A N_A P_B N_B B}}

test caparray-properties-1 {the cell records its ring, order, dummies and kind} {
    global out
    set cell [lepus::caparray -out $out -groups {A B} -units 2 -order cc -w 4 -l 4 -dummies 2]
    load [file normalize $out/mag/$cell.mag] -silent
    list [property lepus_ring] [property lepus_pattern] [property lepus_dummies] [property lepus_kind]
} {1 cc 2 caparray}

test caparray-width-1 {a unit side just under the kit's least is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 1.995 -l 4
} {refused: lepus: -w 1.995 um is below the least MIM side 2 um of cap_mim_m3_1}

test caparray-width-2 {a unit side at the kit's least is accepted} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 2 -l 4
} {built cap_mim_cc_g2_u2_w2_l4}

test caparray-width-3 {a unit side just over the kit's largest is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 30.005 -l 4
} {refused: lepus: -w 30.005 um is above the largest MIM side 30 um of cap_mim_m3_1}

test caparray-width-4 {a unit side at the kit's largest is accepted} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 30 -l 4 -dummies 0
} {built cap_mim_cc_g2_u2_w30_l4_d0}

test caparray-length-1 {a unit length just under the kit's least is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 1.995
} {refused: lepus: -l 1.995 um is below the least MIM side 2 um of cap_mim_m3_1}

test caparray-length-2 {a unit length at the kit's least is accepted} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 2
} {built cap_mim_cc_g2_u2_w4_l2}

test caparray-length-3 {a unit length just over the kit's largest is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 30.005
} {refused: lepus: -l 30.005 um is above the largest MIM side 30 um of cap_mim_m3_1}

test caparray-length-4 {a unit length at the kit's largest is accepted} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 30 -dummies 0
} {built cap_mim_cc_g2_u2_w4_l30_d0}

test caparray-grid-1 {a side off the 5 nm grid is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4.002 -l 4
} {refused: lepus: -w 4.002 um is off the 5 nm grid}

test caparray-grid-2 {a length off the 5 nm grid is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 2.7001
} {refused: lepus: -l 2.7001 um is off the 5 nm grid}

test caparray-order-1 {an unknown order is refused} {
    try_build $out caparray -groups {A B} -units 2 -order abba -w 4 -l 4
} {refused: lepus: -order abba is unknown; use id or cc}

test caparray-units-1 {no units is refused} {
    try_build $out caparray -groups {A B} -units 0 -order cc -w 4 -l 4
} {refused: lepus: -units 0 is below 1}

test caparray-units-2 {one unit a group is accepted interdigitated} {
    try_build $out caparray -groups {A B} -units 1 -order id -w 4 -l 4
} {built cap_mim_id_g2_u1_w4_l4}

test caparray-units-3 {an odd count in common-centroid order is refused} {
    try_build $out caparray -groups {A B} -units 3 -order cc -w 4 -l 4
} {refused: lepus: -units 3 per group has no exact centroid in order cc; use an even count}

test caparray-rows-5 {rows that split a forward-and-backward pass are refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -rows 2
} {refused: lepus: -rows 2 breaks the common centroid, as 1 forward-and-backward pass cannot fill 2 rows alike}

test caparray-rows-6 {rows that hold whole passes are accepted} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -rows 1
} {built cap_mim_cc_g2_u2_w4_l4}

test caparray-rows-7 {rows past the pass count are refused} {
    try_build $out caparray -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 8
} {refused: lepus: -rows 8 breaks the common centroid, as 4 forward-and-backward passes cannot fill 8 rows alike}

test caparray-rows-8 {interdigitated rows that split a pass are refused} {
    try_build $out caparray -groups {A B C} -units 3 -order id -w 2 -l 2 -rows 2
} {refused: lepus: -rows 2 does not fold 3 passes into whole rows}

test caparray-rows-9 {no rows is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -rows 0
} {refused: lepus: -rows 0 is below 1}

test caparray-rows-10 {a word for the rows is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -rows two
} {refused: lepus: -rows "two" is not a whole number}


# Group tracks of -track width. Each metal2 track is one shape of metal2 and
# its vias, and a port label marks each group track.
proc measured_track_widths {args} {
    set cell [lepus::caparray -out $::out {*}$args]
    set mag [lepus::read_mag $::out/mag/$cell.mag]
    set shapes [lepus::connected_shapes [lepus::layer_boxes $mag {metal2 via1 via2}]]
    set labelled {}
    set marked {}
    foreach label [dict get $mag labels] {
        lassign $label text type box
        if {$type ne "metal2"} continue
        lassign $box x1 y1 x2 y2
        set index 0
        foreach shape $shapes {
            foreach part $shape {
                if {[lepus::box_holds_point $part [expr {$x1 + $x2}] [expr {$y1 + $y2}]]} {
                    lappend marked $index
                    lassign [lepus::shape_bounds $shape] - low - high
                    lappend labelled [list $text [expr {($high - $low) / 2}]]
                    break
                }
            }
            incr index
        }
    }
    set others {}
    set index 0
    foreach shape $shapes {
        if {$index ni $marked} {
            lassign [lepus::shape_bounds $shape] - low - high
            lappend others [expr {($high - $low) / 2}]
        }
        incr index
    }
    list [lsort $labelled] [lsort -unique $others] [llength $others]
}

test caparray-track-1 {two groups on 1 um tracks are clean in Magic's full rules} {
    caparray_drc -groups {A B} -units 2 -order cc -w 4 -l 4 -track 1
} 0

test caparray-track-2 {the least unit for the tabs of 1 um tracks is clean} {
    caparray_drc -groups {A B} -units 2 -order cc -w 2.4 -l 2.4 -track 1
} 0

test caparray-track-3 {two groups on 1 um tracks: the subcircuit lists the units extraction finds} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track 1
} 18

test caparray-track-4 {group tracks of a -track 1 array are 1 um wide, its seven B tracks 0.28 um} {
    measured_track_widths -groups {A B} -units 2 -order cc -w 4 -l 4 -track 1
} {{{N_A 1000} {N_B 1000} {P_A 1000} {P_B 1000}} 280 7}

test caparray-track-5 {without -track every track is 0.28 um wide} {
    measured_track_widths -groups {A B} -units 2 -order cc -w 4 -l 4
} {{{N_A 280} {N_B 280} {P_A 280} {P_B 280}} 280 7}

test caparray-track-6 {a track under the via2 width is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track 0.27
} {refused: lepus: -track 0.27 um must be at least 0.28 um and a multiple of 0.01 um}

test caparray-track-7 {a track off the 0.01 um step is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track 0.285
} {refused: lepus: -track 0.285 um must be at least 0.28 um and a multiple of 0.01 um}

test caparray-track-8 {a unit too narrow for the tabs of 1 um tracks is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 2.395 -l 4 -track 1
} {refused: lepus: -track 1 um needs units of at least 2.4 um a side for its plate tabs}

test caparray-track-9 {the least unit for 1 um tracks is accepted, and the name carries the track} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 2.4 -l 4 -track 1
} {built cap_mim_cc_g2_u2_w2p4_l4_t1}

test caparray-track-10 {a track of the via2 width is the default and adds nothing to the name} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track 0.28
} {built cap_mim_cc_g2_u2_w4_l4}

test caparray-track-11 {a track of 1.5 um is named with p for the point} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track 1.5
} {built cap_mim_cc_g2_u2_w4_l4_t1p5}

test caparray-track-12 {two widths give the top plates' tracks the first and the bottom plates' the second} {
    measured_track_widths -groups {A B} -units 2 -order cc -w 4 -l 4 -track {0.28 0.7}
} {{{N_A 700} {N_B 700} {P_A 280} {P_B 280}} 280 7}

test caparray-track-13 {two widths name both, top first} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track {0.7 0.28}
} {built cap_mim_cc_g2_u2_w4_l4_t0p7_0p28}

test caparray-track-14 {three widths are refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track {1 1 1}
} {refused: lepus: -track "1 1 1" is not one width or two}

test caparray-track-15 {a word for the second width is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -track {1 wide}
} {refused: lepus: -track "wide" is not a number}

test caparray-track-16 {a unit too narrow for the tabs of unequal tracks is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 2.395 -l 4 -track {0.28 1.6}
} {refused: lepus: -track 0.28 1.6 um needs units of at least 2.4 um a side for its plate tabs}

test caparray-track-17 {the least unit for unequal tracks is clean in Magic's full rules} {
    caparray_drc -groups {A B} -units 2 -order cc -w 2.4 -l 2.4 -track {0.28 1.6}
} 0

# The metal2 centre of each port's track in the lowest used row, as
# {port y} in nm, sorted from the top down.
proc port_heights {args} {
    set cell [lepus::caparray -out $::out {*}$args]
    set mag [lepus::read_mag $::out/mag/$cell.mag]
    set heights {}
    foreach label [dict get $mag labels] {
        lassign $label text type box
        if {$type ne "metal2"} continue
        lassign $box - y1 - y2
        lappend heights [list $text [expr {($y1 + $y2) / 2}]]
    }
    lsort -integer -decreasing -index 1 $heights
}

# the port column of each side, as {port x}
proc port_columns {args} {
    set cell [lepus::caparray -out $::out {*}$args]
    set mag [lepus::read_mag $::out/mag/$cell.mag]
    set columns {}
    foreach label [dict get $mag labels] {
        lassign $label text type box
        if {$type ne "metal2"} continue
        lassign $box x1 - x2
        dict lappend columns [string index $text 0] [expr {($x1 + $x2) / 2}]
    }
    dict map {side xs} $columns {llength [lsort -unique $xs]}
}

test caparray-paired-1 {paired tracks run top then bottom plate of each group, group after group} {
    lmap item [port_heights -groups {A B C D} -units 2 -order cc -w 3.4 -l 3.4 -paired 1] {lindex $item 0}
} {P_A N_A P_B N_B P_C N_C P_D N_D}

test caparray-paired-2 {a pair's tracks lie 0.18 um apart, and a pair 0.28 um of B and 0.6 um on each side from the next} {
    set heights [lmap item [port_heights -groups {A B} -units 2 -order cc -w 4 -l 4 -paired 1] {lindex $item 1}]
    list [expr {[lindex $heights 0] - [lindex $heights 1]}] [expr {[lindex $heights 1] - [lindex $heights 2]}]
} {460 1760}

test caparray-paired-3 {without -paired every group track has B on both sides, top plates first} {
    lmap item [port_heights -groups {A B} -units 2 -order cc -w 4 -l 4] {lindex $item 0}
} {P_A P_B N_A N_B}

test caparray-paired-4 {a pair of tracks wider than 3 um keeps met2.3b's 0.28 um} {
    set heights [lmap item [port_heights -groups {A B} -units 2 -order cc -w 9 -l 9 -paired 1 -track 4] {lindex $item 1}]
    expr {[lindex $heights 0] - [lindex $heights 1]}
} 4300

test caparray-paired-5 {four paired groups with a wide bottom track are clean in Magic's full rules} {
    caparray_drc -groups {A B C D} -units 2 -order cc -w 3.4 -l 3.4 -paired 1 -track {0.28 0.7}
} 0

test caparray-paired-6 {four paired groups: the subcircuit lists the units extraction finds} {
    compare_with_extraction $out units_with_nets caparray -groups {A B C D} -units 2 -order cc -w 3.4 -l 3.4 -paired 1 -track {0.28 0.7}
} 30

test caparray-paired-7 {the name carries the pairing} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -paired 1
} {built cap_mim_cc_g2_u2_w4_l4_paired}

test caparray-paired-8 {a word for -paired is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -paired yes-please
} {refused: lepus: -paired "yes-please" is not 0 or 1}

test caparray-spine-1 {one row of used units has one port column a side} {
    port_columns -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7
} {P 1 N 1}

test caparray-spine-2 {two rows keep a spine, and so a port column, for each group} {
    port_columns -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2
} {P 2 N 2}

test caparray-straps-1 {wide paired tracks on strapped spines in three rows are clean in Magic's full rules} {
    caparray_drc -groups {A B} -units 6 -order cc -w 8 -l 8 -paired 1 -track {3 4} -straps 1
} 0

test caparray-straps-2 {strapped spines: the subcircuit lists the units extraction finds} {
    compare_with_extraction $out units_with_nets caparray -groups {A B} -units 6 -order cc -w 8 -l 8 -paired 1 -track 2 -straps 1
} 30

test caparray-straps-3 {strapped spines of the least width are clean without pairing or dummies} {
    caparray_drc -groups {A B} -units 6 -order cc -w 4 -l 4 -straps 1 -dummies 0
} 0

test caparray-straps-4 {the name carries the straps} {
    try_build $out caparray -groups {A B} -units 6 -order cc -w 4 -l 4 -straps 1
} {built cap_mim_cc_g2_u6_w4_l4_straps}

test caparray-kit-1 {a kit other than sky130A is refused} {
    try_build $out caparray -kit nokit -groups {A B} -units 2 -order cc -w 4 -l 4
} {refused: lepus: -kit nokit is not supported; the library draws for sky130A only}

test caparray-ring-1 {an array without a ring is refused until it has its own body port} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -ring 0
} {refused: lepus: -ring 0 is not drawn yet; the array takes its body port from the ring}

test caparray-dummies-1 {a negative dummy count is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w 4 -l 4 -dummies -1
} {refused: lepus: -dummies -1 is below 0}

test caparray-garbled-1 {a word where a side belongs is refused} {
    try_build $out caparray -groups {A B} -units 2 -order cc -w wide -l 4
} {refused: lepus: -w "wide" is not a number}

test caparray-garbled-2 {a group named twice is refused} {
    try_build $out caparray -groups {A A} -units 2 -order cc -w 4 -l 4
} {refused: lepus: -groups "A A" names a group twice}

test caparray-missing-1 {missing groups are refused} {
    try_build $out caparray -units 2 -order cc -w 4 -l 4
} {refused: lepus: -groups is required}

cleanupTests
