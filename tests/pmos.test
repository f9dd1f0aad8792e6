package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]
set out [file join $::scratch pmos]
set cases [file join $::root tests cases]

namespace eval op {
    source [file join $::root benches worst_mismatch.tcl]
}

# the subcircuit and the extracted layout hold the same devices on the same nets
test pmos-extract-1 {an interdigitated pfet pair} {
    compare_with_extraction $out ends_and_sizes pair -device pfet_01v8_lvt -pattern id -w 1 -l 0.35 -fingers 2
} 6

test pmos-extract-2 {a common-centroid pfet pair of four fingers a device} {
    compare_with_extraction $out ends_and_sizes pair -device pfet_01v8_lvt -pattern cc -w 2 -l 0.5 -fingers 4
} 10

test pmos-extract-3 {an interdigitated pfet mirror of ratio 4} {
    compare_with_extraction $out ends_and_sizes mirror -device pfet_01v8_lvt -pattern id -w 2 -l 1 -fingers 2 -ratio 4
} 12

test pmos-extract-4 {the bias mirror, four 5/4 um units to thirty, common-centroid} {
    compare_with_extraction $out ends_and_sizes mirror -device pfet_01v8_lvt -pattern cc -w 5 -l 4 -fingers 4 -ratio 7.5
} 36

test pmos-extract-5 {the body of every pfet and dummy is the well, the substrate ring a port of its own} {
    global out
    set cell [lepus::pair -out $out -device pfet_01v8_lvt -pattern cc -w 1 -l 0.35 -fingers 2]
    set ext [lepus::extract_cell $out/mag/$cell.mag $out/ext]
    set text [read_text $ext]
    list [lsort -unique [lmap device [lepus::ext_devices $ext] {lindex [dict get $device nets] 0}]] \
        [regexp -line {^substrate "SUB" } $text] [lindex [lepus::subcircuit_devices $out/spice/$cell.spice] 1]
} {B 1 {D_A D_B G_A G_B S B SUB}}

test pmos-drc-1 {pfet pair and mirror cells are clean in Magic's full rules} {
    global out
    set result {}
    foreach call {
        {pair -pattern id -w 0.42 -l 0.35 -fingers 3}
        {pair -pattern cc -w 4 -l 1 -fingers 8 -dummies 2}
        {mirror -pattern cc -w 5 -l 4 -fingers 4 -ratio 7.5}
    } {
        lappend result [drc_errors $out/mag/[lepus::[lindex $call 0] -out $out -device pfet_01v8_lvt {*}[lrange $call 1 end]].mag]
    }
    set result
} {0 0 0}

# refusals just past each limit, and the limit accepted
test pmos-refuse-1 {a pfet length just under 0.35 um is refused} {
    try_build $out pair -device pfet_01v8_lvt -pattern cc -w 1 -l 0.345 -fingers 2
} {refused: lepus: -l 0.345 um is below the least length 0.35 um of pfet_01v8_lvt}

test pmos-refuse-2 {a pfet length of 0.35 um is accepted} {
    try_build $out pair -device pfet_01v8_lvt -pattern cc -w 1 -l 0.35 -fingers 2
} {built pair_pfet01v8lvt_cc_w1_l0p35_f2}

test pmos-bin-1 {a pfet length just past the longest model bin is refused} -body {
    lepus::validate_size pfet_01v8_lvt 1000 20205
} -returnCodes error -result {lepus: -w 1 um with -l 20.205 um falls in no model bin of pfet_01v8_lvt}

test pmos-bin-2 {the longest binned pfet length is accepted} {
    lepus::validate_size pfet_01v8_lvt 1000 20200
} {}

test pmos-refuse-3 {a pfet mirror length under 0.35 um is refused} {
    try_build $out mirror -device pfet_01v8_lvt -pattern id -w 1 -l 0.3 -fingers 2 -ratio 1
} {refused: lepus: -l 0.3 um is below the least length 0.35 um of pfet_01v8_lvt}

# the n-well ring under the layout rule check

# a 1 um gap in the middle of one side of the n+ ring, some layers or all
proc well_ring_gap {cell side {layers ""}} {
    global out
    set boxes [dict get [lepus::read_mag $out/mag/$cell.mag] rects nsubdiff]
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    set band [lepus::rule tap_width]
    set x [expr {5 * (($x1 + $x2) / 10)}]
    set y [expr {5 * (($y1 + $y2) / 10)}]
    switch -- $side {
        left {set box [list $x1 [expr {$y - 500}] [expr {$x1 + $band}] [expr {$y + 500}]]}
        right {set box [list [expr {$x2 - $band}] [expr {$y - 500}] $x2 [expr {$y + 500}]]}
        bottom {set box [list [expr {$x - 500}] $y1 [expr {$x + 500}] [expr {$y1 + $band}]]}
        top {set box [list [expr {$x - 500}] [expr {$y2 - $band}] [expr {$x + 500}] $y2]}
    }
    load [file normalize $out/mag/$cell.mag] -silent
    lassign $box bx1 by1 bx2 by2
    box values [expr {$bx1 / 5}] [expr {$by1 / 5}] [expr {$bx2 / 5}] [expr {$by2 / 5}]
    if {$layers eq ""} {
        erase
    } else {
        erase $layers
    }
    select top cell
    save
}

test pmos-ring-clean {a clean pfet pair passes with both rings closed} {
    set cell [lepus::pair -out $out -device pfet_01v8_lvt -name pmos_clean -pattern cc -w 1 -l 0.35 -fingers 2]
    list [check_cell $out $cell] [regexp -all -line {^ring: .* closes around all 6 devices$} [read_text $out/report/$cell.txt]]
} {1 6}

foreach side {left right bottom top} {
    test pmos-ring-$side {a gap in one side of the n+ ring fails in every layer} {
        set cell [lepus::pair -out $out -device pfet_01v8_lvt -name pmos_gap_$side -pattern cc -w 1 -l 0.35 -fingers 2]
        well_ring_gap $cell $side
        list [check_cell $out $cell] [lmap line [check_failures $out $cell] {regexp -inline {the ring's [^)]*\)} $line}]
    } {0 {{{the ring's tap diffusion (ntap)}} {{the ring's local interconnect (ntap)}} {{the ring's metal1 (ntap)}}}}
}

test pmos-ring-metal1 {an n+ ring cut in metal1 only fails in metal1 only} {
    set cell [lepus::pair -out $out -device pfet_01v8_lvt -name pmos_cut_metal1 -pattern cc -w 1 -l 0.35 -fingers 2]
    well_ring_gap $cell right metal1
    set passed [check_cell $out $cell]
    list $passed [lmap line [check_failures $out $cell] {regexp -inline {the ring's [^)]*\)} $line}]
} {0 {{{the ring's metal1 (ntap)}}}}

test pmos-guardring-1 {the public n+ ring: both rings closed, clean in Magic's full rules} {
    global out
    lepus::start_cell nwell_ring
    set outer [lepus::guardring -box {0 0 6 4} -tap n]
    lepus::save_cell nwell_ring $out/mag
    set mag [lepus::read_mag $out/mag/nwell_ring.mag]
    set centre [list 6000 4000]
    set closed {}
    foreach kind {nsubdiff psubdiff} {
        set shapes [lepus::connected_shapes [lepus::layer_boxes $mag $kind]]
        lappend closed [llength $shapes] [lepus::shape_encloses_point [lindex $shapes 0] {*}$centre]
    }
    list $outer $closed [drc_errors $out/mag/nwell_ring.mag]
} {{-1.3 -1.3 7.3 5.3} {1 1 1 1} 0}

test pmos-guardring-2 {an unknown tap is refused} -body {
    lepus::start_cell bad_tap
    lepus::guardring -box {0 0 4 4} -tap x
} -returnCodes error -result {lepus: -tap x is unknown; use p or n}

# the op bench's worst pick over pMOS groups
test pmos-op-1 {the worst pMOS cell is picked when it comes after the other} {
    worst_in op_pmos.sp op_pmos_mirror_worst.log
} {mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5 1.0000}

test pmos-op-2 {the worst pMOS cell is picked when it comes before the other} {
    worst_in op_pmos.sp op_pmos_pair_worst.log
} {pair_pfet01v8lvt_cc_w1_l0p35_f2 2.0000}

test pmos-op-3 {a missing pMOS current fails} -body {
    worst_in op_pmos.sp op_pmos_missing.log
} -returnCodes error -result {no currents for mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5}

test pmos-op-4 {pMOS cells hang from the supply with their substrate ring at ground} {
    set text [op::deck_text {pair_pfet01v8lvt_cc_w1_l0p35_f2 mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5}]
    list [regexp -line {^x1 da1 db1 gatep gatep supply supply 0 pair_pfet01v8lvt_cc_w1_l0p35_f2$} $text] \
        [regexp -line {^iref2 r2 0 dc 7.5e-06$} $text] \
        [regexp -line {^x2 dr2 do2 supply supply 0 mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5$} $text] \
        [regexp -line {^vgatep gatep 0 \{vdd-0.7\}$} $text]
} {1 1 1 1}

cleanupTests
