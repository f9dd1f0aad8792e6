package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]
set out [file join $::scratch quad]

# the mixer's quad, four 0.95 um fingers a device
set mixer {-w 0.95 -l 0.15 -fingers 4}

# the x spans of metal2 and via1 that cross the height y, merged
proc metal2_spans {mag y} {
    set boxes {}
    foreach type {metal2 via1} {
        if {[dict exists $mag rects $type]} {
            lappend boxes {*}[dict get $mag rects $type]
        }
    }
    set spans {}
    foreach box [lsort -integer -index 0 $boxes] {
        lassign $box x1 y1 x2 y2
        if {$y < $y1 || $y >= $y2} continue
        if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
            lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
        } else {
            lappend spans [list $x1 $x2]
        }
    }
    return $spans
}

# Heights beside the gate tracks, half a gate spacing below the lowest,
# between every two and above the highest, where no metal2 runs from the
# middle of the ring's left side to the middle of its right side. Returns
# the count of heights and the count of those without such a track.
proc unshielded_heights {args} {
    global out
    set cell [lepus::quad -out $out {*}$args]
    set mag [lepus::read_mag $out/mag/$cell.mag]
    set ys {}
    foreach label [dict get $mag labels] {
        lassign $label text - box
        if {[string match G_? $text]} {
            lappend ys [expr {([lindex $box 1] + [lindex $box 3]) / 2}]
        }
    }
    if {[llength $ys] != 4} {
        error "$cell has [llength $ys] gate labels, not 4"
    }
    set ys [lsort -integer $ys]
    set spacing [expr {[lindex $ys 1] - [lindex $ys 0]}]
    set heights [list [expr {[lindex $ys 0] - $spacing / 2}]]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        lappend heights [expr {($low + $high) / 2}]
    }
    lappend heights [expr {[lindex $ys end] + $spacing / 2}]

    set taps [dict get $mag rects psubdiff]
    set left [expr {[tcl::mathfunc::min {*}[lmap box $taps {lindex $box 0}]] + [lepus::rule tap_width] / 2}]
    set right [expr {[tcl::mathfunc::max {*}[lmap box $taps {lindex $box 2}]] - [lepus::rule tap_width] / 2}]
    set missing {}
    foreach y $heights {
        set spanned 0
        foreach span [metal2_spans $mag $y] {
            if {[lindex $span 0] <= $left && [lindex $span 1] >= $right} {
                set spanned 1
            }
        }
        if {!$spanned} {
            lappend missing $y
        }
    }
    list [llength $heights] [llength $missing]
}

# Coupling between two nets of a cell in aF, summed over the cap lines of
# its extraction. Magic's default options are kept, less resistance. After
# extract no all, turning capacitance and coupling back on gave 36 fF in
# place of 59 aF for a metal1 wire crossing a metal2 wire.
proc coupling {folder cell first second} {
    set mag [file normalize $folder/mag/$cell.mag]
    if {$cell in [cellname list allcells]} {
        cellname filepath $cell [file dirname $mag]
        flush $cell
    }
    load $mag -silent
    select top cell
    set ext_folder [file join $folder capacitance]
    file mkdir $ext_folder
    extract path [file normalize $ext_folder]
    extract do all
    extract no resistance
    extract all
    set path [file join $ext_folder $cell.ext]
    set scale ""
    set total ""
    foreach line [lepus::file_lines $path extraction] {
        if {[regexp {^scale \S+ (\S+) \S+$} $line -> scale]} continue
        if {![string match "cap *" $line]} continue
        if {![regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> a b value] || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {($total eq "" ? 0 : $total) + $value}]
        }
    }
    if {$scale eq ""} {
        error "$path has no scale line"
    }
    if {$total eq ""} {
        error "$path holds no coupling between $first and $second"
    }
    expr {$total * $scale}
}

test quad-shield-1 {a shielded quad is clean in Magic's full rules} {
    drc_errors $out/mag/[lepus::quad -out $out {*}$mixer -shield 1].mag
} 0

test quad-shield-2 {a shielded quad lists exactly the devices extraction finds} {
    compare_with_extraction $out ends_and_sizes quad {*}$mixer -shield 1
} 18

test quad-shield-3 {a metal2 track from ring side to ring side lies beside every gate track of a shielded quad} {
    unshielded_heights {*}$mixer -shield 1
} {5 0}

test quad-shield-4 {no such track lies beside the gate tracks of an unshielded quad} {
    unshielded_heights {*}$mixer
} {5 5}

test quad-shield-5 {the shielded quad's coupling from G_B to G_C is below the unshielded quad's} {
    global out
    set plain [coupling $out [lepus::quad -out $out {*}$mixer] G_B G_C]
    set shielded [coupling $out [lepus::quad -out $out {*}$mixer -shield 1] G_B G_C]
    expr {$shielded < $plain ? "below" : "shielded $shielded aF, unshielded $plain aF"}
} below

test quad-shield-6 {the shielded quad passes the layout rule check} {
    global out
    set cell [lepus::quad -out $out {*}$mixer -shield 1]
    list [check_cell $out $cell] [check_failures $out $cell]
} {1 {}}

test quad-name-1 {the default quad has no suffix, the shielded one _shielded} {
    list [try_build $out quad {*}$mixer] [try_build $out quad {*}$mixer -shield 1]
} {{built quad_nfet01v8lvt_w0p95_l0p15_f4} {built quad_nfet01v8lvt_w0p95_l0p15_f4_shielded}}

test quad-name-2 {-shield 0 draws the default quad's paint} {
    global out
    set default [lepus::quad -out $out {*}$mixer]
    set plain [lepus::quad -out $out {*}$mixer -shield 0 -name quad_shield_off]
    expr {[dict get [lepus::read_mag $out/mag/$default.mag] rects] eq [dict get [lepus::read_mag $out/mag/$plain.mag] rects]}
} 1

test quad-name-3 {a shield flag other than 0 or 1 is refused} {
    try_build $out quad {*}$mixer -shield 2
} {refused: lepus: -shield "2" is not 0 or 1}

# gate labels from the row up, and the gaps between them in nm
proc gate_order {args} {
    global out
    set cell [lepus::quad -out $out {*}$args]
    set gates {}
    foreach label [dict get [lepus::read_mag $out/mag/$cell.mag] labels] {
        lassign $label text - box
        if {[string match G_? $text]} {
            lappend gates [list $text [expr {([lindex $box 1] + [lindex $box 3]) / 2}]]
        }
    }
    set gates [lsort -integer -index 1 $gates]
    set ys [lmap gate $gates {lindex $gate 1}]
    list [lmap gate $gates {lindex $gate 0}] [lmap low [lrange $ys 0 end-1] high [lrange $ys 1 end] {expr {$high - $low}}]
}

test quad-tied-1 {a tied shielded quad runs A beside C and B beside D, with a B track only between the pairs} {
    gate_order {*}$mixer -shield 1 -tied 1
} {{G_A G_C G_B G_D} {420 1320 420}}

test quad-tied-2 {an untied shielded quad keeps a B track between every two gate tracks} {
    gate_order {*}$mixer -shield 1
} {{G_A G_B G_C G_D} {1320 1320 1320}}

test quad-tied-3 {a tied shielded quad is clean in Magic's full rules} {
    drc_errors $out/mag/[lepus::quad -out $out {*}$mixer -shield 1 -tied 1].mag
} 0

test quad-tied-4 {a tied shielded quad lists exactly the devices extraction finds} {
    compare_with_extraction $out ends_and_sizes quad {*}$mixer -shield 1 -tied 1
} 18

test quad-tied-5 {a tied shielded quad passes the layout rule check} {
    global out
    set cell [lepus::quad -out $out {*}$mixer -shield 1 -tied 1]
    list [check_cell $out $cell] [check_failures $out $cell]
} {1 {}}

test quad-tied-6 {the tied quad's coupling between the two phases, G_C to G_B, stays below the unshielded quad's} {
    global out
    set plain [coupling $out [lepus::quad -out $out {*}$mixer -tied 1 -name quad_tied_plain] G_B G_C]
    set shielded [coupling $out [lepus::quad -out $out {*}$mixer -shield 1 -tied 1] G_B G_C]
    expr {$shielded < $plain ? "below" : "shielded $shielded aF, unshielded $plain aF"}
} below

test quad-tied-7 {the name carries the tie after the shield} {
    try_build $out quad {*}$mixer -shield 1 -tied 1
} {built quad_nfet01v8lvt_w0p95_l0p15_f4_shielded_tied}

test quad-tied-8 {a tie flag other than 0 or 1 is refused} {
    try_build $out quad {*}$mixer -tied maybe
} {refused: lepus: -tied "maybe" is not 0 or 1}

cleanupTests
