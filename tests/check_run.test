package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]
source [file join $::root layout check.tcl]

proc case_layouts {name} {
    layout_check::config_layouts tests/cases/$name
}

test check-run-1 {a primitive without a layout names make primitives} {
    layout_check::missing_layout [file join $cases pair_unbuilt.mag] signoff/primitives.toml
} "no layout [file join $cases pair_unbuilt.mag]; `make primitives` builds the cells of signoff/primitives.toml"

test check-run-2 {a cell of the tile without a layout names make roles tile} {
    layout_check::missing_layout [file join $cases lo_path_unbuilt.mag] signoff/lo_tile.toml
} "no layout [file join $cases lo_path_unbuilt.mag]; `make roles tile` builds the cells of signoff/lo_tile.toml"

test check-run-3 {a configuration of no known target says so} {
    layout_check::missing_layout [file join $cases pair_unbuilt.mag] tests/cases/config_two_cells.toml
} "no layout [file join $cases pair_unbuilt.mag], and no make target is known for the cells of tests/cases/config_two_cells.toml"

test check-run-4 {a cell whose layout is there is not missing} {
    layout_check::missing_layout [file join $cases redraw_no_parameters.mag] signoff/primitives.toml
} {}

test check-run-5 {cells keep their configuration and layout, in order} {
    layout_check::listed_cells [list signoff/primitives.toml tests/cases/config_two_cells.toml]
} [concat [lmap cell [config_cells signoff/primitives.toml] {list $cell signoff/primitives.toml build/mag/$cell.mag}] \
    [lmap cell [config_cells tests/cases/config_two_cells.toml] {list $cell tests/cases/config_two_cells.toml build/mag/$cell.mag}]]

test check-run-6 {a cell block with a layout is listed after the library, one with layout "" is not, in the file's order} {
    case_layouts check_cells.toml
} {{pair_nfet01v8lvt_id_w1_l0p15_f2 build/mag/pair_nfet01v8lvt_id_w1_l0p15_f2.mag} {pair_nfet01v8lvt_cc_w1_l0p15_f2 build/mag/pair_nfet01v8lvt_cc_w1_l0p15_f2.mag} {tile_top build/tile/tile_top.mag} {tile_path build/mag/tile_path.mag}}

test check-run-7 {a cell block without a name fails} -body {
    case_layouts check_cell_no_name.toml
} -returnCodes error -result {the [[cell]] block on line 11 of tests/cases/check_cell_no_name.toml has no name}

test check-run-8 {a cell block without a layout key takes the library's, and one naming a library cell with layout "" drops it} {
    case_layouts check_cell_default.toml
} {{pair_nfet01v8lvt_cc_w1_l0p15_f2 build/mag/pair_nfet01v8lvt_cc_w1_l0p15_f2.mag} {tile_path build/mag/tile_path.mag}}

test check-run-9 {two cell blocks of one name fail} -body {
    case_layouts check_cell_twice.toml
} -returnCodes error -result {the [[cell]] block on line 11 of tests/cases/check_cell_twice.toml names "tile_path", which is empty or named by another block}

test check-run-10 {a line that is no key and value fails} -body {
    case_layouts check_cell_garbled.toml
} -returnCodes error -result {unparsed line 9 of tests/cases/check_cell_garbled.toml: layout "build/mag/tile_path.mag"}

test check-run-11 {a layout whose file is not named after its cell fails} -body {
    case_layouts check_cell_misnamed.toml
} -returnCodes error -result {the layout build/mag/tile_path_v2.mag of tile_path in tests/cases/check_cell_misnamed.toml is not named tile_path.mag}

test check-run-12 {a library without a layout fails} -body {
    case_layouts config_unknown_cell.toml
} -returnCodes error -result {the [library] of tests/cases/config_unknown_cell.toml gives no layout for its cells}

test check-run-13 {the tile's library cells come first, and lo_bias and lo_tile, which have no layout, are not listed} {
    set listed [lmap pair [layout_check::config_layouts signoff/lo_tile.toml] {lindex $pair 0}]
    set library [config_cells signoff/lo_tile.toml]
    list [expr {[lrange $listed 0 [llength $library]-1] eq $library}] [expr {"lo_bias" in $listed}] [expr {"lo_tile" in $listed}]
} {1 0 0}

test check-run-14 {a missing library cell and a missing cell block both fail the run, in order} -body {
    layout_check::run tests/cases/check_cell_unbuilt.toml
} -output {check pair_unbuilt: FAILED
  no layout tests/cases/unbuilt/pair_unbuilt.mag, and no make target is known for the cells of tests/cases/check_cell_unbuilt.toml
check tile_unbuilt: FAILED
  no layout tests/cases/unbuilt/tile_unbuilt.mag, and no make target is known for the cells of tests/cases/check_cell_unbuilt.toml
layout check: 0 cells passed, 2 failed
} -result 0
