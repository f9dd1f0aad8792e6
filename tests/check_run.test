package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]
source [file join $::root layout check.tcl]

test check-run-1 {a primitive without a layout names make primitives} {
    layout_check::missing_layout pair_unbuilt signoff/primitives.toml $cases
} "no layout [file join $cases pair_unbuilt.mag]; `make primitives` builds the cells of signoff/primitives.toml"

test check-run-2 {a role cell without a layout names make roles} {
    layout_check::missing_layout pp_unbuilt signoff/lo_tile.toml $cases
} "no layout [file join $cases pp_unbuilt.mag]; `make roles` builds the cells of signoff/lo_tile.toml"

test check-run-3 {a configuration of no known target says so} {
    layout_check::missing_layout pair_unbuilt tests/cases/config_two_cells.toml $cases
} "no layout [file join $cases pair_unbuilt.mag], and no make target is known for the cells of tests/cases/config_two_cells.toml"

test check-run-4 {a cell whose layout is there is not missing} {
    layout_check::missing_layout redraw_no_parameters signoff/primitives.toml $cases
} {}

test check-run-5 {cells keep their configuration, in order} {
    layout_check::listed_cells [list signoff/primitives.toml tests/cases/config_two_cells.toml]
} [concat [lmap cell [config_cells signoff/primitives.toml] {list $cell signoff/primitives.toml}] \
    [lmap cell [config_cells tests/cases/config_two_cells.toml] {list $cell tests/cases/config_two_cells.toml}]]
