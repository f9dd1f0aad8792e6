package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]

# scripts that run from the shell, loaded here for their procedures
namespace eval op {
    source [file join $::root benches worst_mismatch.tcl]
    source [file join $::root benches make_op.tcl]
}

test op-worst-1 {the worst cell listed first is picked} {
    worst_in op_two_cells.sp op_worst_first.log
} {pair_high 1.9802}

test op-worst-2 {the worst cell listed last is picked} {
    worst_in op_two_cells.sp op_worst_last.log
} {pair_high 1.9802}

test op-worst-3 {a cell without currents fails} -body {
    worst_in op_two_cells.sp op_missing.log
} -returnCodes error -result {no currents for pair_high}

test op-worst-4 {a garbled current fails} -body {
    worst_in op_two_cells.sp op_garbled.log
} -returnCodes error -match glob -result {unparsed current "nan(ind)" of pair_high in *}

test op-worst-5 {a current that is not a number fails} -body {
    worst_in op_two_cells.sp op_nan.log
} -returnCodes error -match glob -result {unparsed current "nan" of pair_high in *}

test op-worst-6 {a line short of a current fails} -body {
    worst_in op_two_cells.sp op_short.log
} -returnCodes error -result {pair_high has 1 currents, not 2}

test op-worst-6b {a line of no current fails} -body {
    worst_in op_two_cells.sp op_no_value.log
} -returnCodes error -match glob -result {unparsed line in *: current pair_high}

test op-worst-7 {a cell with no drain current fails} -body {
    worst_in op_two_cells.sp op_zero.log
} -returnCodes error -result {pair_high: no current}

test op-worst-8 {a missing log fails} -body {
    worst_in op_two_cells.sp no_such_run.log
} -returnCodes error -match glob -result {couldn't open *}

test op-mismatch-1 {mismatch is the difference over the mean, in percent} {
    format %.4f [op::mismatch 1.0e-4 1.1e-4]
} 9.5238

test op-mismatch-2 {mismatch of four groups is the greatest less the least over the mean} {
    format %.4f [op::mismatch 2.50e-4 -2.51e-4 2.50e-4 2.49e-4]
} 0.8000

test op-array-1 {the worst array listed first in the log is picked} {
    worst_in op_arrays.sp op_arrays_worst_first.log
} {cap_high_g2_u2 1.6000}

test op-array-2 {the worst array listed last in the log is picked} {
    worst_in op_arrays.sp op_arrays_worst_last.log
} {cap_high_g2_u2 1.6000}

test op-array-3 {an array with a group current missing fails} -body {
    worst_in op_arrays.sp op_arrays_short_group.log
} -returnCodes error -result {res_low_g4_u2 has 3 currents, not 4}

test op-kind-1 {an array's group count comes from its name} {
    list [op::cell_kind res_highpo_cc_g4_u2_ser_w1p41_l4p6] [op::cell_kind cap_mim_cc_g2_u2_w4_l4]
} {{resarray 4} {caparray 2}}

test op-kind-2 {an array name without a group count fails} -body {
    op::cell_kind cap_mim_cc_u2_w4_l4
} -returnCodes error -result {no bias is known for cell cap_mim_cc_u2_w4_l4}

test op-deck-1 {the deck instantiates every configured cell} {
    set text [op::deck_text [op::config_cells [file join $cases config_two_cells.toml]]]
    regexp -all -line {^x\d+ .* pair_nfet01v8lvt_(id|cc)_w1_l0p15_f2$} $text
} 2

test op-deck-5 {resistor groups are read at the operating point and capacitor groups in an ac run} {
    set text [op::deck_text [op::config_cells [file join $cases config_arrays.toml]]]
    list [regexp -all -line {^vsense_2_\d drain p2_\d 0$} $text] \
        [regexp -all -line {^vsense_3_\d cap p3_\d 0$} $text] \
        [regexp -line {^x2 p2_1 0 p2_2 0 p2_3 0 p2_4 0 0 res_highpo_cc_g4_u2_ser_w1p41_l4p6$} $text] \
        [regexp {\nop\n[^\n]*\n[^\n]*res_highpo[^\n]*\nac lin 1 10meg 10meg\n} $text] \
        [regexp -all -line {^let magnitude_vsense_3_\d = mag\(vsense_3_\d#branch\)$} $text]
} {4 2 1 1 2}

test op-deck-2 {an empty cell list fails} -body {
    op::config_cells [file join $cases config_no_cells.toml]
} -returnCodes error -match glob -result {the cells list in * is empty}

test op-deck-3 {a cell with no known bias fails} -body {
    op::deck_text [op::config_cells [file join $cases config_unknown_cell.toml]]
} -returnCodes error -result {no bias is known for cell mirror_nokind}

test op-deck-4 {the committed deck is the one the generator writes now} {
    set channel [open [file join $::root benches primitives_op.sp]]
    set committed [read $channel]
    close $channel
    expr {$committed eq [op::deck_text [op::config_cells [file join $::root signoff primitives.toml]]]}
} 1

cleanupTests
