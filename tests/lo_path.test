package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]
source [file join $::root layout lo_path.tcl]
source [file join $::root layout check.tcl]

set out [file join $::scratch lo_path]
set built [file join $::root build mag]

# The tests read the cells that make primitives roles tile built, and fail
# when lo_path is not among them.
proc built_layout {} {
    set path [file join $::built lo_path.mag]
    if {![file exists $path]} {
        error "no layout $path; `make primitives roles tile` builds it"
    }
    return $path
}

# Port labels of a layout in their port order. read_mag keeps the labels but
# not their port lines, so each index is read from the line after its label.
proc mag_ports {path} {
    set labels [lsort [lmap label [dict get [lepus::read_mag $path] labels] {lindex $label 0}]]
    set lines [lepus::file_lines $path layout]
    set ports {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {![regexp {^[rf]label } $line]} continue
        set next [lindex $lines [expr {$k + 1}]]
        if {![string match "port *" $next]} continue
        if {![regexp {^port (\d+) } $next -> index]} {
            error "unparsed line in $path: $next"
        }
        lappend ports [list $index [lindex $line end]]
    }
    set names [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
    if {[lsort $names] ne $labels} {
        error "$path labels [join $labels { }] but marks [join $names { }] as ports"
    }
    return $names
}

proc spice_ports {path cell} {
    set text [string map {"\n+" " "} [read_text $path]]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt line for $cell"
    }
    regexp -all -inline {\S+} $ports
}

# check_metal2 on a hand-made list of {net x1 y1 x2 y2} boxes in nm
proc metal2_verdict {boxes} {
    set lo_path::metal2 $boxes
    set status [catch {lo_path::check_metal2} problem]
    set lo_path::metal2 {}
    expr {$status ? "refused: $problem" : "passed"}
}

# A built cell, read from build/mag even where Magic holds a cell of that
# name from another folder.
proc load_built {cell} {
    if {$cell in [cellname list allcells]} {
        cellname filepath $cell [file normalize $::built]
        flush $cell
    } else {
        load [file normalize [file join $::built $cell.mag]] -silent
    }
}

# The built layouts copied into a scratch folder, so that a fault planted in
# the copy leaves build/mag as it was. Cells that Magic holds are read again
# from the copy, so that extraction sees the files that the check reads.
proc layout_copy {name} {
    built_layout
    set folder [file join $::out $name]
    file delete -force $folder
    file mkdir $folder
    file copy {*}[glob -directory $::built *.mag] $folder
    foreach path [glob -directory $folder *.mag] {
        set cell [file rootname [file tail $path]]
        if {$cell in [cellname list allcells]} {
            cellname filepath $cell [file normalize $folder]
            flush $cell
        }
    }
    return $folder
}

# ports

test lo_path-ports-1 {the port labels of lo_path's layout are the ports of cells/lo_path.spice, in their order} {
    set drawn [mag_ports [built_layout]]
    set listed [spice_ports [file join $::root cells lo_path.spice] lo_path]
    expr {$drawn eq $listed ? "match" : "layout: $drawn\nschematic: $listed"}
} match

# metal2 spacing

test lo_path-metal2-1 {two nets exactly met2.2 apart pass} {
    metal2_verdict {{a 0 0 1000 280} {b 0 420 1000 700}}
} passed

test lo_path-metal2-2 {two nets 135 nm apart are refused} {
    metal2_verdict {{a 0 0 1000 280} {b 0 415 1000 695}}
} "refused: lo_path: metal2 of different nets closer than met2.2:\na at (0 0 1000 280) and b at (0 415 1000 695) nm"

test lo_path-metal2-3 {the verdicts do not depend on the order of the list, one above the other or side by side} {
    set verdicts {}
    foreach pair {
        {{a 0 0 1000 280} {b 0 420 1000 700}}
        {{a 0 0 1000 280} {b 0 415 1000 695}}
        {{a 0 0 1000 280} {b 1140 0 2000 280}}
        {{a 0 0 1000 280} {b 1135 0 2000 280}}
    } {
        lappend verdicts [list [string match refused* [metal2_verdict $pair]] \
            [string match refused* [metal2_verdict [lreverse $pair]]]]
    }
    set verdicts
} {{0 0} {1 1} {0 0} {1 1}}

test lo_path-metal2-4 {overlapping boxes of one net pass} {
    metal2_verdict {{a 0 0 1000 280} {a 500 100 1500 900}}
} passed

test lo_path-metal2-5 {a box of a third net far away hides no close pair, wherever it sorts} {
    list [metal2_verdict {{a 0 0 1000 280} {c 100000 100 101000 380} {b 0 415 1000 695}}] \
        [metal2_verdict {{c 100000 -50 101000 230} {b 0 415 1000 695} {a 0 0 1000 280}}]
} [lrepeat 2 "refused: lo_path: metal2 of different nets closer than met2.2:\na at (0 0 1000 280) and b at (0 415 1000 695) nm"]

# placement and ports of placed cells

test lo_path-matrix-1 {an unknown orientation is refused} -body {
    lo_path::matrix 90
} -returnCodes error -result {lo_path: orientation 90 is not one of 0, h, v, 180}

test lo_path-place-1 {Magic places a quad in every orientation with its box's lower left corner where asked} {
    built_layout
    load_built mixer_i
    lepus::start_cell lo_path_placement
    lassign [lo_path::size mixer_i] width height
    set result {}
    foreach orientation {0 h v 180} x {0 40000 80000 120000} {
        lassign [lo_path::place quad_$orientation mixer_i $orientation $x 10000] x1 y1 x2 y2
        lappend result [list [expr {$x1 - $x}] [expr {$y1 - 10000}] [expr {$x2 - $x1 == $width && $y2 - $y1 == $height}]]
    }
    set result
} [lrepeat 4 {0 0 1}]

test lo_path-port-1 {a port of a placed quad lies at its label's centre, turned with the quad} {
    built_layout
    set data [lo_path::layout mixer_i]
    lassign [dict get $data bounds] x1 y1 x2 y2
    lassign [lindex [dict get $data labels G_A] 1] u1 v1 u2 v2
    set x [expr {($u1 + $u2) / 2}]
    set y [expr {($v1 + $v2) / 2}]
    set expected [list [list metal2 [expr {$x - $x1}] [expr {10000 + $y - $y1}] 260 260] \
        [list metal2 [expr {120000 + $x2 - $x}] [expr {10000 + $y2 - $y}] 260 260]]
    set found [list [lo_path::port quad_0 G_A] [lo_path::port quad_180 G_A]]
    expr {$found eq $expected ? "match" : "found $found, expected $expected"}
} match

test lo_path-port-2 {a port that the cell does not have is refused} -body {
    built_layout
    lo_path::port quad_0 G_E
} -returnCodes error -result {lo_path: mixer_i has no port G_E}

# shielded bands

test lo_path-shield-1 {a B track of the least via1 width fits between tracks 1320 nm apart} {
    lo_path::shield_width 1320 260
} 260

test lo_path-shield-2 {tracks 5 nm closer leave no B track} -body {
    lo_path::shield_width 1315 260
} -returnCodes error -result {lo_path: tracks 260 nm wide at 1315 nm leave no B track between them}

# The metal2 boxes of a quad that reach into its ring's left side above the
# row are its B tracks around the gates; their outer edges bound the band.
test lo_path-band-1 {a quad's gate band spans its outermost drawn B tracks, upright and turned} {
    built_layout
    set mag [lepus::read_mag [file join $::built mixer_i.mag]]
    lassign [dict get [lo_path::layout mixer_i] bounds] x1 y1 x2 y2
    set inner [expr {[lindex [dict get [lo_path::layout mixer_i] ring] 0] + [lepus::rule tap_width]}]
    set shields {}
    foreach box [dict get $mag rects metal2] {
        if {[lindex $box 0] < $inner && [lindex $box 1] > 0} {
            lappend shields $box
        }
    }
    set low [expr {[tcl::mathfunc::min {*}[lmap box $shields {lindex $box 1}]] - $y1}]
    set high [expr {[tcl::mathfunc::max {*}[lmap box $shields {lindex $box 3}]] - $y1}]
    set height [expr {$y2 - $y1}]
    set gates {G_A G_B G_C G_D}
    list [expr {[lo_path::relative_band mixer_i 0 $gates] eq [list $low $high]}] \
        [expr {[lo_path::relative_band mixer_i 180 $gates] eq [list [expr {$height - $high}] [expr {$height - $low}]]}]
} {1 1}

# the layout rule check on lo_path

test lo_path-check-1 {make check takes lo_path from build/mag} {
    lsearch -inline -index 0 [layout_check::config_layouts signoff/lo_tile.toml] lo_path
} {lo_path build/mag/lo_path.mag}

test lo_path-check-2 {a copy of the built layouts passes the layout rule check} {
    global out
    set folder [layout_copy clean]
    lassign [lepus::check lo_path -mag $folder -spice [file join $::root build spice] -out $out/clean_report] passed - problems
    list $passed $problems
} {1 {}}

test lo_path-check-3 {lo_path without the right side of its outer ring fails on its ring} {
    global out
    set folder [layout_copy open]
    set path [file join $folder lo_path.mag]
    set boxes [dict get [lepus::read_mag $path] rects psubdiff]
    set right [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    set band [lepus::rule tap_width]

    # the ring's layers only, between its corners, in internal units of 5 nm
    units internal
    snap internal
    load [file normalize $path] -silent
    box values [expr {($right - $band) / 5}] [expr {($bottom + $band) / 5}] [expr {$right / 5}] [expr {($top - $band) / 5}]
    erase psubdiff,psubdiffcont,locali,viali,metal1
    select top cell
    save

    set cut [list [expr {$right - $band}] [expr {$bottom + $band}] $right [expr {$top - $band}]]
    set mag [lepus::read_mag $path]
    foreach type {psubdiff psubdiffcont locali viali metal1} {
        foreach box [dict get $mag rects $type] {
            lassign $box a b c d
            if {$a < [lindex $cut 2] && [lindex $cut 0] < $c && $b < [lindex $cut 3] && [lindex $cut 1] < $d} {
                error "$type at $box is left in the cut side of lo_path's ring"
            }
        }
    }

    lassign [lepus::check lo_path -mag $folder -spice [file join $::root build spice] -out $out/open_report] passed - problems
    list $passed [llength $problems] [llength [lsearch -all $problems {the ring's * (ptap) is open around the device at *}]]
} {0 3 3}

cleanupTests
