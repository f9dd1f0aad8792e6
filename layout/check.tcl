source lib/lepus/lepus.tcl
source benches/files.tcl

namespace eval layout_check {
    # the make target that builds each configuration's cells
    variable builders {signoff/primitives.toml primitives signoff/lo_tile.toml roles}
}

# The cells of the configurations as {cell config} pairs, in their order.
proc layout_check::listed_cells {configs} {
    set listed {}
    foreach config $configs {
        foreach cell [config_cells $config] {
            lappend listed [list $cell $config]
        }
    }
    return $listed
}

# Why a listed cell has no layout in the mag folder, naming the make target
# that builds it, or nothing when its layout is there.
proc layout_check::missing_layout {cell config mag} {
    variable builders
    set path [file join $mag $cell.mag]
    if {[file exists $path]} {
        return ""
    }
    if {[dict exists $builders $config]} {
        return "no layout $path; `make [dict get $builders $config]` builds the cells of $config"
    }
    return "no layout $path, and no make target is known for the cells of $config"
}

proc layout_check::run {configs} {
    set passed 0
    set failed 0
    set worst [dict create]
    foreach item [listed_cells $configs] {
        lassign $item cell config
        set missing [missing_layout $cell $config build/mag]
        set found {}
        if {$missing ne ""} {
            set good 0
            set problems [list $missing]
        } else {
            lassign [lepus::check $cell] good found problems
        }
        if {$good} {
            incr passed
            puts "check $cell: passed"
        } else {
            incr failed
            puts "check $cell: FAILED"
            foreach problem $problems {
                puts "  $problem"
            }
        }
        set worst [lepus::keep_worst $worst $found]
    }
    foreach label [lsort [dict keys $worst]] {
        lassign [dict get $worst $label] offset where
        puts "worst $label offset: [lepus::um_text $offset] um, $where"
    }
    puts "layout check: $passed cells passed, $failed failed"
    return [expr {$passed && !$failed}]
}

# run only when Magic runs this file, not when a test sources it
if {[file normalize [lindex $argv end]] ne [file normalize [info script]]} {
    return
}
set configs {signoff/primitives.toml signoff/lo_tile.toml}
if {[info exists env(CHECK_CONFIGS)] && $env(CHECK_CONFIGS) ne ""} {
    set configs $env(CHECK_CONFIGS)
}
if {[catch {layout_check::run $configs} good]} {
    puts "layout check could not run: $good"
    exit 1
}
if {!$good} {
    exit 1
}
quit -noprompt
