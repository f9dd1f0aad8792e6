# Runs the layout rule check on every library cell of the configurations
# named in CHECK_CONFIGS, as built in build/mag and build/spice. Run from the
# project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/check.tcl

source lib/lepus/lepus.tcl
source benches/files.tcl

set configs {signoff/primitives.toml signoff/lo_tile.toml}
if {[info exists env(CHECK_CONFIGS)] && $env(CHECK_CONFIGS) ne ""} {
    set configs $env(CHECK_CONFIGS)
}

set status [catch {
    set cells {}
    foreach config $configs {
        lappend cells {*}[config_cells $config]
    }
    set passed 0
    set failed 0
    set worst [dict create]
    foreach cell $cells {
        lassign [lepus::check $cell] good found problems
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
} problem]
if {$status} {
    puts "layout check could not run: $problem"
    exit 1
}
if {$failed || !$passed} {
    exit 1
}
quit -noprompt
