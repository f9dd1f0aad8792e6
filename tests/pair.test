package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch pair]

test pair-sequence-1 {common-centroid row of two fingers a device} {
    lepus::pair_sequence cc 2
} {A B B A}

test pair-sequence-2 {interdigitated row of an even count} {
    lepus::pair_sequence id 4
} {A A B B A A B B}

test pair-sequence-3 {interdigitated row of an odd count} {
    lepus::pair_sequence id 3
} {A B B A A B}

test pair-strips-1 {common-centroid strips share the source between devices} {
    lepus::strip_nets {A B B A}
} {D_A S D_B S D_A}

test pair-strips-2 {interdigitated strips start on the source} {
    lepus::strip_nets {A A B B}
} {S D_A S D_B S}

test pair-strips-3 {two devices cannot share a drain strip} -body {
    lepus::strip_nets {A B A}
} -returnCodes error -result {lepus: fingers B and A would share a drain strip}

# the subcircuit and the extracted layout hold the same devices
test pair-extract-1 {interdigitated pair, two fingers a device} {
    compare_with_extraction $out model_sizes pair -pattern id -w 1 -l 0.15 -fingers 2
} 6

test pair-extract-2 {interdigitated pair, odd finger count} {
    compare_with_extraction $out model_sizes pair -pattern id -w 0.5 -l 0.2 -fingers 3
} 8

test pair-extract-3 {common-centroid pair, four fingers a device} {
    compare_with_extraction $out model_sizes pair -pattern cc -w 2 -l 0.15 -fingers 4
} 10

test pair-extract-4 {common-centroid pair, two dummies at each end} {
    compare_with_extraction $out model_sizes pair -pattern cc -w 1 -l 0.5 -fingers 2 -dummies 2
} 8

test pair-extract-5 {pair without dummies, beside a cell of the same sizes with them} {
    compare_with_extraction $out model_sizes pair -pattern id -w 1 -l 0.15 -fingers 2 -dummies 0
} 4

test pair-ports-1 {the subcircuit ports follow the layout's port order} {
    global out
    set cell [lepus::pair -out $out -pattern cc -w 1 -l 0.15 -fingers 2]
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
} {{D_A D_B G_A G_B S B} {D_A D_B G_A G_B S B}}

test pair-save-1 {a cell drawn again under the same name into another folder is written there anew} {
    global out
    lepus::pair -out $out/first -name same_name -pattern cc -w 1 -l 0.15 -fingers 2
    lepus::pair -out $out/second -name same_name -pattern cc -w 2 -l 0.15 -fingers 2
    set ext [lepus::extract_cell $out/second/mag/same_name.mag $out/ext]
    lsort -unique [lmap device [lepus::ext_devices $ext] {dict get $device w}]
} 2000

test pair-ring-1 {the cell records that it carries a ring} {
    global out
    set cell [lepus::pair -out $out -pattern id -w 1 -l 0.15 -fingers 2]
    load [file normalize $out/mag/$cell.mag] -silent
    property lepus_ring
} 1

test pair-properties-1 {the cell records its pattern, dummies and kind} {
    global out
    set cell [lepus::pair -out $out -pattern cc -w 1 -l 0.15 -fingers 2 -dummies 2]
    load [file normalize $out/mag/$cell.mag] -silent
    list [property lepus_pattern] [property lepus_dummies] [property lepus_kind]
} {cc 2 pair}

test pair-ext-1 {a device line without w is refused} -body {
    lepus::ext_devices [file join $::root tests cases device_without_w.ext]
} -returnCodes error -match glob -result {lepus: device line in * has no whole w: *}

test pair-ext-2 {an extraction with subcells is refused} -body {
    lepus::ext_devices [file join $::root tests cases with_subcell.ext]
} -returnCodes error -match glob -result {lepus: * has subcells, which this reader does not walk}

test pair-ext-3 {a missing layout is refused} -body {
    lepus::extract_cell [file join $::root tests cases no_such_cell.mag] $out/ext
} -returnCodes error -match glob -result {lepus: no layout *no_such_cell.mag}

test pair-spice-1 {an unparsed subcircuit device line is refused} -body {
    lepus::spice_devices [file join $::root tests cases garbled_subcircuit.spice]
} -returnCodes error -match glob -result {lepus: unparsed device line in *}

cleanupTests
