package require tcltest
namespace import -force tcltest::*

set out [file join $::scratch check]
set cases [file join $::root tests cases]

source [file join $::root tests helpers.tcl]

proc report {cell} {
    global out
    return [read_text $out/report/$cell.txt]
}

# centroids of each group in the report, in um
proc centroids {cell} {
    set result {}
    foreach {whole name x y} [regexp -all -inline -line {^  group (.*): \d+ devices, centroid x (\S+) y (\S+) um$} [report $cell]] {
        lappend result $name $x $y
    }
    return $result
}

proc offsets {cell} {
    regexp -all -inline -line {^  offset \S+ the row \(.\): \S+} [report $cell]
}

# Bounds (nm) of the ring's tap diffusion in a built cell.
proc ring_bounds {cell} {
    global out
    set boxes [dict get [lepus::read_mag $out/mag/$cell.mag] rects psubdiff]
    list [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]] \
        [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
}

# erases layers (all with none named) in a box given in nm, and saves
proc erase_box {cell box {layers ""}} {
    global out
    load [file normalize $out/mag/$cell.mag] -silent
    lassign $box x1 y1 x2 y2
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    if {$layers eq ""} {
        erase
    } else {
        erase $layers
    }
    select top cell
    save
}

# a 1 um gap in the middle of one side of a cell's ring
proc ring_gap {cell side {layers ""}} {
    lassign [ring_bounds $cell] x1 y1 x2 y2
    set band [lepus::rule tap_width]
    set x [expr {5 * (($x1 + $x2) / 10)}]
    set y [expr {5 * (($y1 + $y2) / 10)}]
    switch -- $side {
        left {set box [list $x1 [expr {$y - 500}] [expr {$x1 + $band}] [expr {$y + 500}]]}
        right {set box [list [expr {$x2 - $band}] [expr {$y - 500}] $x2 [expr {$y + 500}]]}
        bottom {set box [list [expr {$x - 500}] $y1 [expr {$x + 500}] [expr {$y1 + $band}]]}
        top {set box [list [expr {$x - 500}] [expr {$y2 - $band}] [expr {$x + 500}] $y2]}
    }
    erase_box $cell $box $layers
}

# hand calculation from the generator's rules: the first gate centre lies a
# diffusion end and half a gate in, and the finger pitch is a gate and a strip
set pitch [expr {150 + [lepus::strip_width 150]}]
set first [expr {[lepus::rule diff_end] + 75}]
proc at {fingers} {
    global pitch first
    set sum 0
    foreach finger $fingers {
        incr sum [expr {$first + $finger * $pitch}]
    }
    return [format %.4f [expr {$sum / 1000.0 / [llength $fingers]}]]
}

test check-centroid-1 {common-centroid pair: both groups at the hand-calculated centre} {
    set cell [lepus::pair -out $out -pattern cc -w 1 -l 0.15 -fingers 2]
    list [check_cell $out $cell] [centroids $cell] [offsets $cell]
} [list 1 [list {gate G_A on D_A, S} [at {0 3}] 0.5000 {gate G_B on D_B, S} [at {1 2}] 0.5000] \
    {{  offset along the row (x): 0.0000} {  offset across the row (y): 0.0000}}]

test check-centroid-2 {interdigitated pair: groups two pitches apart, within the bound} {
    set cell [lepus::pair -out $out -pattern id -w 1 -l 0.15 -fingers 2]
    list [check_cell $out $cell] [centroids $cell] [offsets $cell] \
        [regexp -line {^  finger pitch (\S+) um$} [report $cell] -> found] $found
} [list 1 [list {gate G_A on D_A, S} [at {0 1}] 0.5000 {gate G_B on D_B, S} [at {2 3}] 0.5000] \
    [list "  offset along the row (x): [format %.4f [expr {2 * $pitch / 1000.0}]]" {  offset across the row (y): 0.0000}] \
    1 [format %.4f [expr {$pitch / 1000.0}]]]

test check-centroid-3 {the pitch hand calculation is the drawn one} {
    list $pitch $first
} {480 365}

# the interdigitated pair placed in a parent, turned by 90 degrees and mirrored
proc turned_parent {} {
    global out
    set cell [lepus::pair -out $out -pattern id -w 1 -l 0.15 -fingers 2]
    lepus::start_cell turned_parent
    box values 600 800 600 800
    getcell $cell
    rotate 90
    sideways
    property lepus_ring 0
    lepus::save_cell turned_parent $out/mag
    return $cell
}

test check-transform-1 {a turned and mirrored instance: centroids moved as the use transform gives them, offsets unchanged} {
    turned_parent
    set passed [check_cell $out turned_parent]

    # the use's transform as Magic wrote it, applied here in closed form
    set ext [read_text $out/report/ext/turned_parent/turned_parent.ext]
    regexp -line {^use \S+ \S+ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $ext -> a b c d e f
    set expected {}
    foreach {x y} [list [at {0 1}] 0.5 [at {2 3}] 0.5] {
        lappend expected [format %.4f [expr {$a * $x + $b * $y + $c * 0.005}]] \
            [format %.4f [expr {$d * $x + $e * $y + $f * 0.005}]]
    }
    set found [lmap {name x y} [centroids turned_parent] {list $x $y}]
    list $passed [list $a $b $d $e] [expr {[join $found] eq $expected}] [offsets turned_parent]
} [list 1 {0 -1 -1 0} 1 [list "  offset along the row (y): [format %.4f [expr {2 * $pitch / 1000.0}]]" {  offset across the row (x): 0.0000}]]

# Deliberate test bug: the row is drawn AAAABBBB in place of AABBAABB.
test check-id-1 {a medium interdigitated pair drawn AAAABBBB fails: four pitches apart} {
    with_procedure pair_sequence args {return {A A A A B B B B}} {
        set cell [lepus::pair -out $out -name id_four_pitches -pattern id -w 2 -l 0.15 -fingers 4]
    }
    list [check_cell $out $cell] [check_failures $out $cell]
} [list 0 [list "fail: the centroids of gate G_A on D_A, S and gate G_B on D_B, S lie [format %.4f [expr {4 * $pitch / 1000.0}]] um apart along the row, past [format %.4f [expr {(2 * $pitch + 5) / 1000.0}]] um (id, sky130_fd_pr__nfet_01v8_lvt)"]]

# Deliberate test bug: in ABBAABBA the drain-sharing BB and AA units trade places.
test check-cc-1 {a common-centroid pair with drain-sharing units exchanged: same netlist, parted centroids, fails} {
    global out
    set cell [lepus::pair -out $out -pattern cc -w 2 -l 0.15 -fingers 4]
    with_procedure pair_sequence args {return {A A A B B B B A}} {
        lepus::pair -out $out -name cc_exchanged -pattern cc -w 2 -l 0.15 -fingers 4
    }
    set lines {}
    foreach name [list $cell cc_exchanged] {
        set devices [lmap device [lepus::spice_devices $out/spice/$name.spice] {
            list [dict get $device nets] [dict get $device model] [dict get $device w] [dict get $device l]
        }]
        lappend lines [lsort $devices]
    }
    list [expr {[lindex $lines 0] eq [lindex $lines 1]}] [check_cell $out cc_exchanged] [llength [check_failures $out cc_exchanged]] \
        [string match {*lie 0.9600 um apart along the row, past 0.0050 um (cc,*} [check_failures $out cc_exchanged]]
} {1 0 1 1}

test check-dummy-1 {a pair with its left dummy removed fails at that row end} {
    global out
    set cell [lepus::pair -out $out -name dummy_removed -pattern cc -w 1 -l 0.15 -fingers 2]
    lassign [ring_bounds $cell] x1 y1
    set band [lepus::rule tap_width]
    set x [expr {$x1 + $band + 400 + [lepus::rule diff_end]}]
    erase_box $cell [list $x 0 [expr {$x + 150}] 1000] nfetlvt
    list [check_cell $out $cell] [check_failures $out $cell]
} {0 {{fail: the row at y 0.5000 um has 0 dummies at its left end, the cell records 1}}}

foreach side {left right bottom top} {
    test check-ring-$side {a gap in one side of the ring fails in every layer} {
        set cell [lepus::pair -out $out -name ring_gap_$side -pattern cc -w 1 -l 0.15 -fingers 2]
        ring_gap $cell $side
        list [check_cell $out $cell] [lmap line [check_failures $out $cell] {regexp -inline {the ring's [^(]*} $line}]
    } {0 {{{the ring's tap diffusion }} {{the ring's local interconnect }} {{the ring's metal1 }}}}
}

test check-ring-metal1 {a ring cut in metal1 only fails in metal1 only} {
    set cell [lepus::pair -out $out -name ring_cut_metal1 -pattern cc -w 1 -l 0.15 -fingers 2]
    ring_gap $cell right metal1
    set passed [check_cell $out $cell]
    set found [check_failures $out $cell]
    list $passed [llength $found] [string match {fail: the ring's metal1 (ptap) is open around the device at (*, 0.5000) um} [lindex $found 0]]
} {0 1 1}

# Deliberate test bug: the groups of a common-centroid array sit side by side.
test check-array-1 {a resistor array with its groups side by side fails} {
    with_procedure group_sequence args {return {A A B B}} {
        set cell [lepus::resarray -out $out -name res_side_by_side -groups {A B} -units 2 -order cc \
            -connect parallel -w 1.41 -l 4.6]
    }
    list [check_cell $out $cell] [llength [check_failures $out $cell]] [string match {*apart along the row, past 0.0050 um (cc,*} [check_failures $out $cell]]
} {0 1 1}

test check-array-2 {a clean common-centroid capacitor array passes, rows and columns ended by dummies} {
    set cell [lepus::caparray -out $out -groups {A B} -units 8 -order cc -w 2 -l 2 -rows 2]
    list [check_cell $out $cell] [regexp -all -line {^dummies: column .* 1 recorded$} [report $cell]] \
        [regexp -all -line {^dummies: row .* 1 recorded$} [report $cell]]
} {1 8 2}

test check-units-1 {a resistor unit drawn at another length than its subcircuit fails} {
    global out
    set cell [lepus::resarray -out $out -name res_units -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 4.6]
    set text [read_text $out/spice/$cell.spice]
    regsub {(XA1 [^\n]*) l=4\.6} $text {\1 l=4.7} text
    write_text $out/spice/$cell.spice $text
    list [check_cell $out $cell] [check_failures $out $cell]
} {0 {{fail: the subcircuit has 1 groups of sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.7, the extraction none} {fail: sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.6 forms groups of 2,2 devices, the subcircuit 1,2} {fail: 6 units of sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.6 are drawn, the subcircuit lists 5} {fail: 0 units of sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.7 are drawn, the subcircuit lists 1}}}

test check-units-2 {a capacitor unit listed at another width fails} {
    global out
    set cell [lepus::caparray -out $out -name cap_units -groups {A B} -units 2 -order cc -w 4 -l 4]
    set text [read_text $out/spice/$cell.spice]
    regsub {(XB2 [^\n]*) w=4 } $text {\1 w=4.1 } text
    write_text $out/spice/$cell.spice $text
    list [check_cell $out $cell] [lsearch -all -inline [check_failures $out $cell] {*units of*}]
} {0 {{fail: 18 units of sky130_fd_pr__cap_mim_m3_1 w 4 l 4 are drawn, the subcircuit lists 17} {fail: 0 units of sky130_fd_pr__cap_mim_m3_1 w 4.1 l 4 are drawn, the subcircuit lists 1}}}

# the review R17 limit: a one-pair row cannot be past two pitches
test check-limit-1 {a one-pair interdigitated row, two pitches between its centroids, is failed} {
    set cell [lepus::pair -out $out -pattern id -w 1 -l 0.15 -fingers 2]
    check_cell $out $cell
} 0

test check-series-1 {series chains group by the chain they form} {
    set cell [lepus::resarray -out $out -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 4.6]
    list [check_cell $out $cell] [lmap {name x y} [centroids $cell] {set name}]
} {1 {{P_A to N_A} {P_B to N_B} {P_C to N_C} {P_D to N_D}}}

# worst pick and bounds, in doubled nm
test check-worst-1 {the worst pair is found with the largest offset first} {
    lepus::worst_offset {{0 1} {20 1} {8 1}}
} {0 1 20 1}

test check-worst-2 {the worst pair is found with the largest offset last} {
    lepus::worst_offset {{8 1} {20 1} {0 1}}
} {1 2 20 1}

test check-worst-3 {unequal group sizes are compared cross-multiplied} {
    lassign [lepus::worst_offset {{30 3} {21 2} {4 1}}] m n numerator denominator
    list $m $n [expr {double($numerator) / $denominator}]
} {1 2 6.5}

test check-worst-4 {a group of no device fails} -body {
    lepus::worst_offset {{0 1} {0 0}}
} -returnCodes error -result {lepus: a group has no device}

test check-worst-5 {the worst offset over cells is kept when it comes first} {
    lepus::keep_worst [dict create {id along} {960 first 2.0}] [dict create {id along} {640 second 1.5} {cc along} {0 third 0}]
} {{id along} {960 first 2.0} {cc along} {0 third 0}}

test check-worst-6 {the worst offset over cells is kept when it comes last} {
    lepus::keep_worst [dict create {id along} {640 second 1.5}] [dict create {id along} {960 first 2.0}]
} {{id along} {960 first 2.0}}

test check-bound-1 {an offset on the 5 nm bound passes, cross-multiplied} {
    lepus::offset_within 60 6 10
} 1

test check-bound-2 {an offset just past the 5 nm bound fails} {
    lepus::offset_within 61 6 10
} 0

test check-bound-4 {an interdigitated offset just past two 0.48 um pitches plus 5 nm fails} {
    list [lepus::offset_within [expr {2 * (2 * 480 + 5)}] 1 [expr {2 * (2 * 480) + 10}]] \
        [lepus::offset_within [expr {2 * (2 * 480 + 5) + 1}] 1 [expr {2 * (2 * 480) + 10}]]
} {1 0}

# Every ideal AABB row of 2 to 6 pairs, 13 pitches and 6 origins sits on the
# bound of two pitches plus 5 nm, and none is failed (review R17).
test check-bound-3 {no ideal interdigitated row is failed by rounding} {
    set failed 0
    set rows 0
    for {set pairs 2} {$pairs <= 6} {incr pairs} {
        foreach pitch {380 400 415 430 445 480 505 520 555 600 635 700 990} {
            foreach origin {0 5 365 1005 -2215 12345} {
                set sums {}
                foreach owner {A B} {
                    set sum 0
                    set count 0
                    set position 0
                    foreach item [lepus::pair_sequence id [expr {2 * $pairs}]] {
                        if {$item eq $owner} {
                            incr sum [expr {2 * ($origin + $position * $pitch) + 150}]
                            incr count
                        }
                        incr position
                    }
                    lappend sums [list $sum $count]
                }
                lassign [lepus::worst_offset $sums] m n numerator denominator
                if {![lepus::offset_within $numerator $denominator [expr {2 * (2 * $pitch) + 10}]]} {
                    incr failed
                }
                incr rows
            }
        }
    }
    list $rows $failed
} {390 0}

# inputs that must fail
test check-missing-1 {a missing extraction of a subcell fails} -body {
    global out
    set cell [turned_parent]
    check_cell $out turned_parent
    file delete $out/report/ext/turned_parent/$cell.ext
    lepus::check_extracted turned_parent [dict create mag $out/mag spice $out/spice ext $out/report/ext/turned_parent]
} -returnCodes error -match glob -result {lepus: no extraction */pair_nfet01v8lvt_id_w1_l0p15_f2.ext}

test check-missing-2 {a cell with no layout fails the check and says why} {
    global out
    list [check_cell $out no_such_cell] [check_failures $out no_such_cell]
} [list 0 [list "fail: the check could not run: lepus: no layout [file join $out mag no_such_cell.mag]"]]

test check-garbled-1 {a garbled device line fails} -body {
    global out
    set cell [lepus::pair -out $out -pattern cc -w 1 -l 0.15 -fingers 2]
    check_cell $out $cell
    set folder $out/report/ext/$cell
    set text [read_text $folder/$cell.ext]
    regsub -line {^device msubckt (\S+) (-?\d+) } $text {device msubckt \1 x } text
    write_text $folder/$cell.ext $text
    lepus::check_extracted $cell [dict create mag $out/mag spice $out/spice ext $folder]
} -returnCodes error -match glob -result {lepus: unparsed device line in *: device msubckt sky130_fd_pr__nfet_01v8_lvt x *}

test check-empty-1 {an extraction with no devices fails} {
    global out
    lepus::start_cell ring_only
    lepus::guardring -box {0 0 4 4}
    property lepus_pattern cc
    property lepus_dummies 0
    lepus::save_cell ring_only $out/mag
    list [check_cell $out ring_only] [check_failures $out ring_only]
} {0 {{fail: the extraction of ring_only holds no device} {fail: ring_only records a ring around no device}}}

test check-property-1 {a cell without its pattern property fails} {
    global out
    set cell [lepus::pair -out $out -name no_pattern -pattern cc -w 1 -l 0.15 -fingers 2]
    set text [read_text $out/mag/$cell.mag]
    regsub -line {^string lepus_pattern cc\n} $text {} text
    write_text $out/mag/$cell.mag $text
    list [check_cell $out $cell] [check_failures $out $cell]
} {0 {{fail: no_pattern has devices but no lepus_pattern property}}}

test check-property-2 {a cell without its ring property fails} {
    global out
    set cell [lepus::pair -out $out -name no_ring -pattern cc -w 1 -l 0.15 -fingers 2]
    set text [read_text $out/mag/$cell.mag]
    regsub -line {^string lepus_ring 1\n} $text {} text
    write_text $out/mag/$cell.mag $text
    list [check_cell $out $cell] [check_failures $out $cell]
} {0 {{fail: no_ring has no lepus_ring property}}}

test check-mag-1 {an unparsed layout line fails} -body {
    lepus::read_mag [file join $cases check_garbled.mag]
} -returnCodes error -match glob -result {lepus: unparsed line in *: rect 0 0 ten 10}

test check-mag-2 {a layout of an unknown technology fails} -body {
    lepus::read_mag [file join $cases check_nokit.mag]
} -returnCodes error -match glob -result {lepus: * is drawn for nokit, which the layout reader does not know}

test check-ext-1 {an arrayed use is not read} -body {
    lepus::read_ext [file join $cases check_array_use.ext]
} -returnCodes error -match glob -result {lepus: unparsed use line in *}

test check-fill-1 {a point inside a closed frame is enclosed, one outside or in a frame with a gap is not} {
    set frame {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
    set open {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 40} {90 41 100 90}}
    list [lepus::shape_encloses_point [lindex [lepus::connected_shapes $frame] 0] 50 50] [lepus::shape_encloses_point [lindex [lepus::connected_shapes $frame] 0] 150 50] \
        [lepus::shape_encloses_point [lindex [lepus::connected_shapes $open] 0] 50 50]
} {1 0 0}

test check-fill-2 {boxes that meet at a corner only are two shapes} {
    llength [lepus::connected_shapes {{0 0 10 10} {10 10 20 20}}]
} 2

# A frame with a second frame inside it, joined by a bar, and a block on a
# bar from the inner frame. One free region answers for every point.
test check-fill-3 {one free region holds points between the frames, inside the inner frame and on inner parts, not outside} {
    set outer {{0 0 200 10} {0 190 200 200} {0 10 10 190} {190 10 200 190}}
    set inner {{50 50 150 60} {50 140 150 150} {50 60 60 140} {140 60 150 140} {10 95 50 105}}
    set block {{60 95 90 105} {90 80 110 120}}
    set shape [lindex [lepus::connected_shapes [concat $outer $inner $block]] 0]
    set region [lepus::free_region $shape]
    lmap point {{30 30} {120 100} {100 100} {55 100} {5 100} {195 100} {100 195} {250 100} {-5 -5}} {
        lepus::region_encloses $region {*}$point
    }
} {1 1 1 1 0 0 0 0 0}

test check-fill-4 {a gap in the outer frame opens the space between the frames but not the inner frame} {
    set outer {{0 0 200 10} {0 190 200 200} {0 10 10 190} {190 10 200 90} {190 110 200 190}}
    set inner {{50 50 150 60} {50 140 150 150} {50 60 60 140} {140 60 150 140} {10 95 50 105}}
    set shape [lindex [lepus::connected_shapes [concat $outer $inner]] 0]
    set region [lepus::free_region $shape]
    lmap point {{30 30} {170 100} {100 100} {55 100}} {
        lepus::region_encloses $region {*}$point
    }
} {0 0 1 1}

# Free points of a frame with a gap, around a cup whose mouth is closed by
# a bar that meets one side only at a corner, against a flood fill over
# unit pixels from outside the shape.
test check-fill-5 {a free region agrees with a pixel flood fill at every free point} {
    set boxes {{0 0 30 3} {0 27 30 30} {0 3 3 27} {27 3 30 12} {27 14 30 27}
        {10 10 20 12} {10 12 12 20} {18 12 20 20} {10 20 18 22} {3 15 10 16} {3 5 10 6}}
    set shape [lindex [lepus::connected_shapes $boxes] 0]
    set region [lepus::free_region $shape]
    set blocked [dict create]
    foreach box $shape {
        lassign $box x1 y1 x2 y2
        for {set x $x1} {$x < $x2} {incr x} {
            for {set y $y1} {$y < $y2} {incr y} {
                dict set blocked $x,$y 1
            }
        }
    }
    set reached [dict create -1,-1 1]
    set queue {{-1 -1}}
    while {[llength $queue]} {
        set queue [lassign $queue pixel]
        lassign $pixel x y
        foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
            set next [list [expr {$x + $dx}] [expr {$y + $dy}]]
            lassign $next nx ny
            if {$nx < -1 || $ny < -1 || $nx > 30 || $ny > 30} continue
            if {[dict exists $reached $nx,$ny] || [dict exists $blocked $nx,$ny]} continue
            dict set reached $nx,$ny 1
            lappend queue $next
        }
    }
    set differ 0
    set enclosed 0
    for {set x -1} {$x <= 30} {incr x} {
        for {set y -1} {$y <= 30} {incr y} {
            if {[dict exists $blocked $x,$y]} continue
            set expected [expr {![dict exists $reached $x,$y]}]
            incr enclosed $expected
            if {[lepus::region_encloses $region $x $y] != $expected} {
                incr differ
            }
        }
    }
    list $differ $enclosed
} {0 48}

# The guard_ring_segment fault's own script on its pair, built in a project
# folder of its own. Both run in Magics of their own, because the script
# quits and a cell that this Magic has drawn stays locked to it.
test check-fault-1 {the guard_ring_segment fault opens its pair's ring in every layer} -body {
    global out
    set project [file join $out fault_project]
    file delete -force $project
    file mkdir $project
    file link -symbolic [file join $project lib] [file join $::root lib]
    write_text [file join $project build.tcl] \
        "source lib/lepus/lepus.tcl\nlepus::pair -pattern cc -w 2 -l 0.15 -fingers 4\nquit -noprompt\n"
    set here [pwd]
    cd $project
    try {
        foreach script [list build.tcl [file join $::root tests faults guard_ring_segment.tcl]] {
            exec {*}[magic_command] $script < /dev/null >& [file join $project magic.log]
        }
    } finally {
        cd $here
    }
    set cell pair_nfet01v8lvt_cc_w2_l0p15_f4
    set folder [file join $project build]
    list [check_cell $folder $cell] [lmap line [check_failures $folder $cell] {regexp -inline {the ring's [^(]*} $line}]
} -result {0 {{{the ring's tap diffusion }} {{the ring's local interconnect }} {{the ring's metal1 }}}}

cleanupTests
