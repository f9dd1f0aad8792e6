package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]
set out [file join $::scratch mos]
set cases [file join $::root tests cases]

# scripts that run from the shell, loaded here for their procedures
namespace eval op {
    source [file join $::root benches worst_mismatch.tcl]
}

test mos-extract-1 {a quad of two fingers a device} {
    compare_with_extraction $out ends_and_sizes quad -w 0.5 -l 0.15 -fingers 2
} 10

test mos-extract-2 {the mixer's quad, four 0.95 um fingers a device} {
    compare_with_extraction $out ends_and_sizes quad -w 0.95 -l 0.15 -fingers 4
} 18

test mos-extract-3 {a device without dummies} {
    compare_with_extraction $out ends_and_sizes device -w 1 -l 0.15 -fingers 3 -dummies 0
} 3

test mos-extract-4 {the replica diode, its gate on its drain} {
    compare_with_extraction $out ends_and_sizes device -w 0.95 -l 0.15 -fingers 4 -diode 1
} 6

test mos-extract-5 {an interdigitated mirror of ratio 3} {
    compare_with_extraction $out ends_and_sizes mirror -pattern id -w 1 -l 0.15 -fingers 2 -ratio 3
} 10

test mos-extract-6 {a common-centroid mirror of ratio 1, OUT at both row ends} {
    compare_with_extraction $out ends_and_sizes mirror -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 1
} 6

test mos-extract-7 {a common-centroid mirror of ratio 2 with two dummies a side} {
    compare_with_extraction $out ends_and_sizes mirror -pattern cc -w 2 -l 0.5 -fingers 4 -ratio 2 -dummies 2
} 16

test mos-ports-1 {the quad's ports} {
    global out
    set cell [lepus::quad -out $out -w 0.5 -l 0.15 -fingers 2]
    lindex [lepus::subcircuit_devices $out/spice/$cell.spice] 1
} {D_A D_B D_C D_D G_A G_B G_C G_D S_A S_B S_C S_D B}

test mos-ports-2 {a diode has no gate port, a mirror none either} {
    global out
    set diode [lepus::device -out $out -w 1 -l 0.15 -fingers 2 -diode 1]
    set mirror [lepus::mirror -out $out -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 2]
    list [lindex [lepus::subcircuit_devices $out/spice/$diode.spice] 1] \
        [lindex [lepus::subcircuit_devices $out/spice/$mirror.spice] 1]
} {{D S B} {D_REF D_OUT S B}}

test mos-properties-1 {each new kind records its pattern, dummies, ring and kind} {
    global out
    set result {}
    foreach call {
        {quad -w 0.5 -l 0.15 -fingers 2}
        {device -w 1 -l 0.15 -fingers 2 -dummies 2}
        {mirror -pattern id -w 1 -l 0.15 -fingers 2 -ratio 1}
    } {
        set cell [lepus::[lindex $call 0] -out $out {*}[lrange $call 1 end]]
        load [file normalize $out/mag/$cell.mag] -silent
        lappend result [list [property lepus_pattern] [property lepus_dummies] [property lepus_ring] [property lepus_kind]]
    }
    set result
} {{cc 1 1 quad} {single 2 1 device} {id 1 1 mirror}}

# every gate track of a quad has one length and one via a finger
test mos-gates-1 {the quad's four gate tracks are alike} {
    global out
    set cell [lepus::quad -out $out -w 0.95 -l 0.15 -fingers 4]
    set mag [lepus::read_mag $out/mag/$cell.mag]
    set vias [lepus::layer_boxes $mag via1]
    set tracks {}
    foreach shape [lepus::connected_shapes [lepus::layer_boxes $mag {metal2 via1}]] {
        lassign [lepus::shape_bounds $shape] x1 y1 x2 y2
        if {$y1 < 2 * 1350} continue
        set count 0
        foreach via $vias {
            if {[lepus::box_holds_point [list $x1 $y1 $x2 $y2] [expr {[lindex $via 0] + 1}] [expr {[lindex $via 1] + 1}]]} {
                incr count
            }
        }
        lappend tracks [list [expr {($x2 - $x1) / 2}] $count]
    }
    list [llength $tracks] [llength [lsort -unique $tracks]] [lindex $tracks 0 1]
} {4 1 4}

# refusals just past each limit, and the limit accepted
test mos-refuse-1 {a quad of three fingers a device is refused} {
    try_build $out quad -w 1 -l 0.15 -fingers 3
} {refused: lepus: -fingers 3 per device has no exact centroid in an ABCD DCBA quad; use an even count}

test mos-refuse-2 {a quad of two fingers a device is accepted} {
    try_build $out quad -w 1 -l 0.15 -fingers 2
} {built quad_nfet01v8lvt_w1_l0p15_f2}

test mos-refuse-3 {a common-centroid mirror whose reference has an odd count is refused, naming both parameters} {
    try_build $out mirror -pattern cc -w 1 -l 0.15 -fingers 3 -ratio 2
} {refused: lepus: -fingers 3 with -ratio 2 has no exact centroid in a common-centroid mirror, whose reference is drawn in units of two fingers; use an even count}

test mos-refuse-4 {the same ratio with an even reference is accepted} {
    try_build $out mirror -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 2
} {built mirror_nfet01v8lvt_cc_w1_l0p15_f2_r2}

test mos-refuse-5 {an interdigitated mirror of an odd reference is refused} {
    try_build $out mirror -pattern id -w 1 -l 0.15 -fingers 1 -ratio 2
} {refused: lepus: -fingers 1 is odd; a mirror is drawn in units of two fingers that share a drain}

test mos-refuse-6 {a ratio of zero is refused} {
    try_build $out mirror -pattern id -w 1 -l 0.15 -fingers 2 -ratio 0
} {refused: lepus: -ratio "0" is not a number above 0}

test mos-refuse-7 {a ratio that leaves an odd output count is refused, naming the ratio} {
    try_build $out mirror -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 1.5
} {refused: lepus: -ratio 1.5 with -fingers 2 gives 3 output fingers, which do not fill units of two fingers}

test mos-refuse-7b {the same ratio of a four-finger reference is accepted} {
    try_build $out mirror -pattern cc -w 1 -l 0.15 -fingers 4 -ratio 1.5
} {built mirror_nfet01v8lvt_cc_w1_l0p15_f4_r1p5}

test mos-refuse-7c {a ratio that is no number is refused} {
    try_build $out mirror -pattern cc -w 1 -l 0.15 -fingers 2 -ratio two
} {refused: lepus: -ratio "two" is not a number above 0}

test mos-refuse-8 {a quad width off the grid is refused} {
    try_build $out quad -w 0.951 -l 0.15 -fingers 2
} {refused: lepus: -w 0.951 um is off the 5 nm grid}

test mos-refuse-9 {a device length past the longest model bin is refused} {
    try_build $out device -w 1 -l 20.3 -fingers 2
} {refused: lepus: -w 1 um with -l 20.3 um falls in no model bin of nfet_01v8_lvt}

test mos-refuse-10 {a mirror finger just under the least width is refused} {
    try_build $out mirror -pattern cc -w 0.415 -l 0.15 -fingers 2 -ratio 1
} {refused: lepus: -w 0.415 um is below the least finger width 0.42 um of nfet_01v8_lvt}

test mos-refuse-11 {an unknown mirror pattern is refused} {
    try_build $out mirror -pattern abab -w 1 -l 0.15 -fingers 2 -ratio 1
} {refused: lepus: -pattern abab is unknown; use id or cc}

# mirror sequences: common-centroid rows are palindromes and interdigitated
# rows keep the centroids within one unit, two finger pitches
proc offset_units {owners} {
    set sum(REF) 0
    set sum(OUT) 0
    set count(REF) 0
    set count(OUT) 0
    set position 0
    foreach owner $owners {
        incr sum($owner) $position
        incr count($owner)
        incr position
    }
    expr {abs(double($sum(REF)) / $count(REF) - double($sum(OUT)) / $count(OUT))}
}

test mos-sequence-1 {every common-centroid mirror of 2 to 8 fingers and ratio 1 to 8 is a valid palindrome} {
    set bad {}
    foreach fingers {2 4 6 8} {
        for {set ratio 1} {$ratio <= 8} {incr ratio} {
            set owners [lepus::mirror_sequence cc $fingers $ratio]
            if {$owners ne [lreverse $owners] || [catch {lepus::strip_nets $owners}]
                    || [llength [lsearch -all $owners REF]] != $fingers
                    || [llength [lsearch -all $owners OUT]] != $fingers * $ratio} {
                lappend bad $fingers/$ratio
            }
        }
    }
    set bad
} {}

test mos-sequence-2 {every interdigitated mirror keeps its centroids within two finger pitches} {
    set bad {}
    foreach fingers {2 4 6 8} {
        foreach ratio {1 2 3 4 5 6 7 8 1.5 7.5} {
            if {round($ratio * $fingers) % 2} continue
            set owners [lepus::mirror_sequence id $fingers $ratio]
            if {[offset_units $owners] > 2 || [catch {lepus::strip_nets $owners}]} {
                lappend bad $fingers/$ratio
            }
        }
    }
    set bad
} {}

test mos-sequence-3 {a ratio-1 common-centroid mirror of one unit puts OUT at the row ends} {
    lepus::mirror_sequence cc 2 1
} {OUT REF REF OUT}

test mos-sequence-4 {an odd ratio of one unit places the reference off the centre by two thirds of a unit} {
    list [lepus::mirror_sequence id 2 3] [format %.4f [offset_units [lepus::mirror_sequence id 2 3]]]
} {{OUT OUT OUT OUT REF REF OUT OUT} 1.3333}

test mos-sequence-5 {the bias mirror, four reference fingers to thirty, is a palindrome in both orders} {
    set cc [lepus::mirror_sequence cc 4 7.5]
    set id [lepus::mirror_sequence id 4 7.5]
    list [expr {$cc eq [lreverse $cc]}] [expr {$id eq [lreverse $id]}] \
        [llength [lsearch -all $cc REF]] [llength [lsearch -all $cc OUT]]
} {1 1 4 30}

# the layout rule check on the new kinds
test mos-check-1 {clean cells of every new kind pass the layout rule check} {
    global out
    set result {}
    foreach call {
        {quad -w 0.95 -l 0.15 -fingers 4}
        {device -w 0.95 -l 0.15 -fingers 4 -diode 1}
        {mirror -pattern id -w 2 -l 0.5 -fingers 2 -ratio 4}
        {mirror -pattern cc -w 4 -l 1 -fingers 4 -ratio 2}
    } {
        lappend result [check_cell $out [lepus::[lindex $call 0] -out $out {*}[lrange $call 1 end]]]
    }
    set result
} {1 1 1 1}

test mos-check-2 {a quad with two devices' units exchanged keeps its netlist and fails} {
    global out
    set clean [lepus::quad -out $out -w 0.95 -l 0.15 -fingers 4]
    with_procedure quad_islands fingers {
        # deliberate test bug: the first halves of A and B trade places, BACD DCBA
        set islands [lepus::saved_quad_islands $fingers]
        return [concat [lrange $islands 1 1] [lrange $islands 0 0] [lrange $islands 2 end]]
    } {
        lepus::quad -out $out -name quad_exchanged -w 0.95 -l 0.15 -fingers 4
    }
    set same [expr {[ends_and_sizes [lindex [lepus::subcircuit_devices $out/spice/$clean.spice] 0]] eq
        [ends_and_sizes [lindex [lepus::subcircuit_devices $out/spice/quad_exchanged.spice] 0]]}]
    list $same [check_cell $out quad_exchanged] \
        [string match {*lie * um apart along the row, past 0.0050 um (cc,*} [check_failures $out quad_exchanged]]
} {1 0 1}

test mos-check-3 {a mirror with its ring cut fails} {
    global out
    set cell [lepus::mirror -out $out -name mirror_cut -pattern cc -w 1 -l 0.15 -fingers 2 -ratio 2]
    set boxes [dict get [lepus::read_mag $out/mag/$cell.mag] rects psubdiff]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    load [file normalize $out/mag/$cell.mag] -silent
    set middle [expr {5 * (($y1 + $y2) / 10)}]
    box values [expr {($x2 - 410) / 5}] [expr {($middle - 500) / 5}] [expr {$x2 / 5}] [expr {($middle + 500) / 5}]
    erase
    select top cell
    save
    list [check_cell $out $cell] [llength [lsearch -all [check_failures $out $cell] {*the ring's * (ptap) is open*}]]
} {0 3}

test mos-check-4 {a single-device cell holding two groups fails} {
    global out
    set cell [lepus::pair -out $out -name pair_as_single -pattern cc -w 1 -l 0.15 -fingers 2]
    set text [read_text $out/mag/$cell.mag]
    regsub -line {^string lepus_pattern cc$} $text {string lepus_pattern single} text
    write_text $out/mag/$cell.mag $text
    list [check_cell $out $cell] [check_failures $out $cell]
} {0 {{fail: pair_as_single records one device but holds 2 groups of sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15}}}

# the op bench's worst pick over quads and mirrors
test mos-op-1 {a quad's worst device against the mean of four, worked in closed form: 0.03 over 1.01} {
    format %.4f [op::worst_from_mean 1.0e-4 1.0e-4 1.0e-4 1.04e-4]
} 2.9703

test mos-op-2 {a mirror's ratio error against ratio times its reference, worked in closed form: 8.2 over 8} {
    format %.4f [op::ratio_error 4 -2.0e-5 8.2e-5]
} 2.5000

test mos-op-3 {the worst cell is picked when it comes after the other} {
    worst_in op_mos.sp op_mos_mirror_worst.log
} {mirror_nfet01v8lvt_cc_w1_l0p15_f2_r4 2.5000}

test mos-op-4 {the worst cell is picked when it comes before the other} {
    worst_in op_mos.sp op_mos_quad_worst.log
} {quad_nfet01v8lvt_w1_l0p15_f2 2.9703}

test mos-op-5 {a missing mirror current fails} -body {
    worst_in op_mos.sp op_mos_missing.log
} -returnCodes error -result {mirror_nfet01v8lvt_cc_w1_l0p15_f2_r4 has 1 currents, not 2}

test mos-op-6 {a device that reports no current fails} -body {
    op::cell_currents [op::expected_cells [file join $::cases op_mos.sp]] \
        [op::currents [file join $::cases op_mos_no_device.log]]
} -returnCodes error -result {no currents for device_nfet01v8lvt_w1_l0p15_f2}

test mos-op-7 {the kinds and reference currents the deck takes from cell names, 1.5 uA a square} {
    list [op::cell_kind quad_nfet01v8lvt_w0p95_l0p15_f4] [op::cell_kind mirror_nfet01v8lvt_cc_w2_l0p5_f2_r4] \
        [op::cell_kind device_nfet01v8lvt_w0p95_l0p15_f4_diode] [op::cell_kind device_nfet01v8lvt_w4_l0p15_f8] \
        [op::cell_kind mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5]
} {{quad 4} {mirror 2 4 1.2e-05} {diode 1 1 3.8e-05} {device 1 1 0.00032} {mirror 2 7.5 7.5e-06}}

cleanupTests
