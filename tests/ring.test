package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch ring]

proc ring_cell {name args} {
    lepus::start_cell $name
    set outer [lepus::guardring {*}$args]
    return $outer
}

test ring-1 {a ring around a box is clean in Magic's full rules} {
    ring_cell ring_plain -box {0 0 5 3}
    drc_errors
} 0

test ring-2 {the ring's outer box is the inner box grown by the tap width} {
    ring_cell ring_outer -box {-1 -1 2.5 1.5}
} {-1.41 -1.41 2.91 1.91}

test ring-3 {the ring is one net, the substrate, labelled as its port} {
    global out
    ring_cell ring_net -box {0 0 4 4} -port VSUB
    lepus::save_cell ring_net $out
    set ext [lepus::extract_cell $out/ring_net.mag $out/ext]
    set channel [open $ext]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^port } $text] [regexp -line {^port "VSUB" 1 } $text] \
        [regexp -all -line {^substrate "VSUB" } $text] [regexp -all -line {^node } $text]
} {1 1 1 0}

test ring-4 {an empty box is refused} -body {
    ring_cell ring_empty -box {0 0 0 3}
} -returnCodes error -result {lepus: -box "0 0 0 3" is empty}

test ring-5 {a box of three coordinates is refused} -body {
    ring_cell ring_short -box {0 0 3}
} -returnCodes error -result {lepus: -box "0 0 3" needs four coordinates}

test ring-6 {a word in the box is refused} -body {
    ring_cell ring_word -box {0 0 three 3}
} -returnCodes error -result {lepus: -box "three" is not a number}

test ring-7 {a box off the grid is refused} -body {
    ring_cell ring_grid -box {0 0 3.0021 3}
} -returnCodes error -result {lepus: -box 3.0021 um is off the 5 nm grid}

# pairs beyond the three signed-off sizes stay clean in Magic's full rules
proc pair_errors {args} {
    global out
    set cell [lepus::pair -out $out {*}$args]
    load [file normalize $out/mag/$cell.mag] -silent
    drc_errors
}

test ring-pair-1 {least finger width} {
    pair_errors -pattern cc -w 0.42 -l 0.15 -fingers 2
} 0

test ring-pair-2 {odd interdigitated count at a longer length} {
    pair_errors -pattern id -w 1.5 -l 0.5 -fingers 3
} 0

test ring-pair-3 {two dummies at each end, gate longer than a poly pad} {
    pair_errors -pattern cc -w 2 -l 1 -fingers 2 -dummies 2
} 0

test ring-pair-4 {no dummies} {
    pair_errors -pattern id -w 1 -l 0.15 -fingers 4 -dummies 0
} 0

cleanupTests
