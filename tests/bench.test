package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]

# scripts that run from the shell, loaded here for their procedures
namespace eval op {
    source [file join $::root benches worst_mismatch.tcl]
    source [file join $::root benches make_op.tcl]
}

proc worst_of {log} {
    set cells [op::expected_cells [file join $::cases op_two_cells.sp]]
    lassign [op::worst $cells [op::currents [file join $::cases $log]]] cell value
    return [list $cell [format %.4f $value]]
}

test op-worst-1 {the worst cell listed first is picked} {
    worst_of op_worst_first.log
} {cell_high 1.9802}

test op-worst-2 {the worst cell listed last is picked} {
    worst_of op_worst_last.log
} {cell_high 1.9802}

test op-worst-3 {a cell without currents fails} -body {
    worst_of op_missing.log
} -returnCodes error -result {no currents for cell_high}

test op-worst-4 {a garbled current fails} -body {
    worst_of op_garbled.log
} -returnCodes error -match glob -result {unparsed current "nan(ind)" of cell_high in *}

test op-worst-5 {a current that is not a number fails} -body {
    worst_of op_nan.log
} -returnCodes error -match glob -result {unparsed current "nan" of cell_high in *}

test op-worst-6 {a short line fails} -body {
    worst_of op_short.log
} -returnCodes error -match glob -result {unparsed line in *}

test op-worst-7 {a cell with no drain current fails} -body {
    worst_of op_zero.log
} -returnCodes error -result {cell_high: no drain current}

test op-worst-8 {a missing log fails} -body {
    worst_of no_such_run.log
} -returnCodes error -match glob -result {couldn't open *}

test op-mismatch-1 {mismatch is the difference over the mean, in percent} {
    format %.4f [op::mismatch 1.0e-4 1.1e-4]
} 9.5238

test op-deck-1 {the deck instantiates every configured cell} {
    set text [op::deck_text [op::config_cells [file join $cases config_two_cells.toml]]]
    regexp -all -line {^x\d+ .* pair_nfet01v8lvt_(id|cc)_w1_l0p15_f2$} $text
} 2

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
