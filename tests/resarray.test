package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch resarray]

# DRC first, so that extraction follows a full check in the same session
proc check_array {args} {
    global out
    set cell [lepus::resarray -out $out {*}$args]
    set errors [drc_errors $out/mag/$cell.mag]
    set drawn [model_sizes [extracted_devices $out $cell]]
    set listed [model_sizes [lepus::spice_devices $out/spice/$cell.spice]]
    if {$drawn ne $listed} {
        return "layout: $drawn\nsubcircuit: $listed"
    }
    return [list units [llength $drawn] drc $errors [lindex $drawn 0]]
}

proc try_array {args} {
    global out
    if {[catch {lepus::resarray -out $out {*}$args} result]} {
        return "refused: $result"
    }
    return "built $result drc [drc_errors $out/mag/$result.mag]"
}

test resarray-nets-1 {parallel units join their group's two ports} {
    lepus::res_nets {A B B A} parallel
} {{{P_A N_A} {P_B N_B} {P_B N_B} {P_A N_A}} {{P_A N_A} {P_B N_B} {P_B N_B} {P_A N_A}}}

test resarray-nets-2 {a series pair turns on the bottom track and ends on the top} {
    lepus::res_nets {A B B A} series
} {{{P_A A_1} {P_B B_1} {N_B B_1} {N_A A_1}} {{P_A A_1} {P_B B_1} {B_1 N_B} {A_1 N_A}}}

test resarray-nets-3 {an odd series chain ends on the bottom track} {
    lindex [lepus::res_nets {A A A} series] 0
} {{P_A A_1} {A_2 A_1} {A_2 N_A}}

test resarray-model-1 {w 1.41 um extracts as the fixed-width model} {
    lepus::res_model 1410
} {sky130_fd_pr__res_high_po_1p41 0}

test resarray-model-2 {w 1.405 um, which Magic extracts as the 1.41 um model, is refused} -body {
    lepus::res_model 1405
} -returnCodes error -result {lepus: -w 1.405 um extracts as sky130_fd_pr__res_high_po_1p41, which the kit simulates at 1.41 um; draw 1.41 um or a width outside 1.4 um to 1.41 um}

test resarray-model-3 {w 1.4 um, the narrow end of the 1.41 um model, is refused} -body {
    lepus::res_model 1400
} -returnCodes error -result {lepus: -w 1.4 um extracts as sky130_fd_pr__res_high_po_1p41, which the kit simulates at 1.41 um; draw 1.41 um or a width outside 1.4 um to 1.41 um}

test resarray-model-4 {w 1.395 um, just below that model, is the generic model} {
    lepus::res_model 1395
} {sky130_fd_pr__res_high_po 1}

test resarray-model-5 {w 1.415 um, just above that model, is the generic model} {
    lepus::res_model 1415
} {sky130_fd_pr__res_high_po 1}

test resarray-extract-1 {small: two groups, parallel, common-centroid} {
    check_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 4.6
} {units 6 drc 0 {sky130_fd_pr__res_high_po_1p41 1410 4600}}

test resarray-extract-2 {medium: four groups, series, common-centroid} {
    check_array -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 4.6
} {units 10 drc 0 {sky130_fd_pr__res_high_po_1p41 1410 4600}}

test resarray-extract-3 {large: four groups of eight, parallel, the polyphase unit} {
    check_array -groups {A B C D} -units 8 -order cc -connect parallel -w 1.41 -l 9.2
} {units 34 drc 0 {sky130_fd_pr__res_high_po_1p41 1410 9200}}

test resarray-extract-4 {interleaved order, odd series chains} {
    check_array -groups {A B C} -units 3 -order id -connect series -w 1.41 -l 4.6
} {units 11 drc 0 {sky130_fd_pr__res_high_po_1p41 1410 4600}}

test resarray-extract-5 {generic model with its width, two dummies at each end} {
    check_array -groups {A B} -units 2 -order cc -connect parallel -w 1 -l 2 -dummies 2
} {units 8 drc 0 {sky130_fd_pr__res_high_po 1000 2000}}

test resarray-extract-6 {least width and length, no dummies} {
    check_array -groups {A B} -units 2 -order cc -connect series -w 0.35 -l 0.51 -dummies 0
} {units 4 drc 0 {sky130_fd_pr__res_high_po_0p35 350 510}}

test resarray-extract-7 {a wide generic body whose heads take cuts across} {
    check_array -groups {A B} -units 1 -order id -connect parallel -w 3 -l 6
} {units 4 drc 0 {sky130_fd_pr__res_high_po 3000 6000}}

test resarray-ports-1 {the subcircuit ports follow the layout's port order} {
    global out
    set cell [lepus::resarray -out $out -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 4.6]
    regexp -line {^\.subckt \S+ (.*)$} [read_text $out/spice/$cell.spice] -> ports
    set ext [lepus::extract_cell $out/mag/$cell.mag $out/ext]
    set order {}
    foreach {whole name index} [regexp -all -inline -line {^port "(\S+)" (\d+)} [read_text $ext]] {
        lappend order [list $index $name]
    }
    list $ports [lmap item [lsort -integer -index 0 $order] {lindex $item 1}]
} {{P_A N_A P_B N_B P_C N_C P_D N_D B} {P_A N_A P_B N_B P_C N_C P_D N_D B}}

test resarray-ports-2 {the ring's net is the substrate, the units' third terminal} {
    global out
    set cell [lepus::resarray -out $out -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 4.6]
    set ext [lepus::extract_cell $out/mag/$cell.mag $out/ext]
    set text [read_text $ext]
    list [regexp -line {^substrate "B" } $text] \
        [lsort -unique [lmap device [lepus::ext_devices $ext] {lindex [dict get $device nets] 0}]]
} {1 B}

test resarray-properties-1 {the cell records its ring, order, dummies and kind} {
    global out
    set cell [lepus::resarray -out $out -groups {A B} -units 2 -order id -connect parallel -w 1.41 -l 4.6 -dummies 2]
    load [file normalize $out/mag/$cell.mag] -silent
    list $cell [property lepus_ring] [property lepus_pattern] [property lepus_dummies] [property lepus_kind]
} {res_highpo_id_g2_u2_par_w1p41_l4p6_d2 1 id 2 resarray}

test resarray-spice-1 {fixed-width units are written without w} {
    global out
    set cell [lepus::resarray -out $out -groups {A} -units 1 -order id -connect series -w 1.41 -l 9.2 -dummies 0]
    lrange [split [string trim [read_text $out/spice/$cell.spice]] \n] 1 end
} {{.subckt res_highpo_id_g1_u1_ser_w1p41_l9p2_d0 P_A N_A B} {XA1 P_A N_A B sky130_fd_pr__res_high_po_1p41 l=9.2} {.ends res_highpo_id_g1_u1_ser_w1p41_l9p2_d0}}

test resarray-ext-1 {a garbled parameters line is refused} -body {
    lepus::ext_devices [file join $::root tests cases resarray_bad_parameters.ext]
} -returnCodes error -match glob -result {lepus: unparsed parameters line in *: parameters sky130_fd_pr__res_high_po l=l*0.5 w=w}

test resarray-ext-2 {a fixed-width unit with unequal terminals has no width} -body {
    lepus::ext_devices [file join $::root tests cases resarray_unequal_terminals.ext]
} -returnCodes error -match glob -result {lepus: device line in * has no whole w: *}

test resarray-ext-3 {length offsets are added; a unit on one net takes half its joined terminal, in either order} {
    lmap device [lepus::ext_devices [file join $::root tests cases resarray_offset.ext]] {
        list [dict get $device w] [dict get $device l]
    }
} {{1410 9200} {1410 9200} {1000 2000} {1410 9200}}

test resarray-spice-2 {a generic line without w is refused} -body {
    lepus::spice_devices [file join $::root tests cases resarray_no_width.spice]
} -returnCodes error -match glob -result {lepus: unparsed device line in *: XA1 P_A N_A B sky130_fd_pr__res_high_po l=9.2}

# refusals just past each limit, and the limit accepted
test resarray-validate-width-1 {w under the least width is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 0.345 -l 2
} {refused: lepus: -w 0.345 um is below the least width 0.35 um of res_high_po}

test resarray-validate-width-2 {w at the least width is accepted} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 0.35 -l 2
} {built res_highpo_cc_g2_u2_par_w0p35_l2 drc 0}

test resarray-validate-width-3 {w that extracts as a model of another width is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.405 -l 2
} {refused: lepus: -w 1.405 um extracts as sky130_fd_pr__res_high_po_1p41, which the kit simulates at 1.41 um; draw 1.41 um or a width outside 1.4 um to 1.41 um}

test resarray-validate-length-1 {l under the least length is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 0.505
} {refused: lepus: -l 0.505 um is below the least length 0.51 um of res_high_po}

test resarray-validate-length-2 {l at the kit generators' lmin, whose body fails poly.1a, is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 0.5
} {refused: lepus: -l 0.5 um is below the least length 0.51 um of res_high_po}

test resarray-validate-length-3 {l at the least length is accepted} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 0.51
} {built res_highpo_cc_g2_u2_par_w1p41_l0p51 drc 0}

test resarray-validate-grid-1 {a width off the 5 nm grid is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.412 -l 2
} {refused: lepus: -w 1.412 um is off the 5 nm grid}

test resarray-validate-grid-2 {a length off the 5 nm grid is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 2.0001
} {refused: lepus: -l 2.0001 um is off the 5 nm grid}

test resarray-validate-order-1 {an unknown order is refused} {
    try_array -groups {A B} -units 2 -order abba -connect parallel -w 1.41 -l 2
} {refused: lepus: -order abba is unknown; use id or cc}

test resarray-validate-connect-1 {an unknown connection is refused} {
    try_array -groups {A B} -units 2 -order cc -connect serial -w 1.41 -l 2
} {refused: lepus: -connect serial is unknown; use parallel or series}

test resarray-validate-units-1 {no units a group is refused} {
    try_array -groups {A B} -units 0 -order id -connect parallel -w 1.41 -l 2
} {refused: lepus: -units 0 is below 1}

test resarray-validate-units-2 {one unit a group is accepted} {
    try_array -groups {A B} -units 1 -order id -connect parallel -w 1.41 -l 2
} {built res_highpo_id_g2_u1_par_w1p41_l2 drc 0}

test resarray-validate-units-3 {an odd count in order cc is refused} {
    try_array -groups {A B} -units 3 -order cc -connect parallel -w 1.41 -l 2
} {refused: lepus: -units 3 per group has no exact centroid in order cc; use an even count}

test resarray-validate-dummies-1 {a negative dummy count is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 2 -dummies -1
} {refused: lepus: -dummies -1 is below 0}

test resarray-validate-kit-1 {a kit other than sky130A is refused} {
    try_array -kit nokit -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 2
} {refused: lepus: -kit nokit is not supported; the library draws for sky130A only}

test resarray-validate-ring-1 {an array without a ring is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l 2 -ring 0
} {refused: lepus: -ring 0 is not drawn yet; a resistor array takes its body tap from the ring}

test resarray-validate-missing-1 {a missing connection is refused} {
    try_array -groups {A B} -units 2 -order cc -w 1.41 -l 2
} {refused: lepus: -connect is required}

test resarray-validate-garbled-1 {a word where a length belongs is refused} {
    try_array -groups {A B} -units 2 -order cc -connect parallel -w 1.41 -l long
} {refused: lepus: -l "long" is not a number}

cleanupTests
