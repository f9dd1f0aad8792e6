# Post script of the primitives op bench: the worst systematic mismatch
# between the matched groups of any pair, and of any array, from the run's log.
#   tclsh benches/worst_mismatch.tcl ?log? ?deck?

source [file join [file dirname [file normalize [info script]]] make_op.tcl]

proc expected_cells {deck} {
    set channel [open $deck]
    set cells {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^x\d+\s.*\s(\S+)$} $line -> cell]} {
            lappend cells $cell
        }
    }
    close $channel
    if {![llength $cells]} {
        error "no cell instances in $deck"
    }
    return $cells
}

proc currents {log} {
    set channel [open $log]
    set found [dict create]
    foreach line [split [read $channel] \n] {
        if {![regexp {^current\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "unparsed line in $log: $line"
        }
        set cell [lindex $fields 1]
        set values [lrange $fields 2 end]
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "unparsed current \"$value\" of $cell in $log"
            }
        }
        if {[dict exists $found $cell]} {
            error "$cell is reported twice in $log"
        }
        dict set found $cell $values
    }
    close $channel
    return $found
}

# Spread of the group currents, greatest less least, in percent of their mean.
proc mismatch {args} {
    set magnitudes [lmap value $args {expr {abs($value)}}]
    set mean [expr {[tcl::mathop::+ {*}$magnitudes] / double([llength $magnitudes])}]
    if {$mean <= 0} {
        error "no current"
    }
    set spread [expr {[tcl::mathfunc::max {*}$magnitudes] - [tcl::mathfunc::min {*}$magnitudes]}]
    return [expr {100.0 * $spread / $mean}]
}

proc worst {cells found} {
    set worst -1
    set name ""
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no currents for $cell"
        }
        set values [dict get $found $cell]
        set groups [lindex [cell_kind $cell] 1]
        if {[llength $values] != $groups} {
            error "$cell has [llength $values] currents, not $groups"
        }
        if {[catch {mismatch {*}$values} value]} {
            error "$cell: $value"
        }
        if {$value > $worst} {
            set worst $value
            set name $cell
        }
    }
    return [list $name $worst]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set log [lindex $argv 0]
    if {$log eq ""} {
        set log $directory/run.log
    }
    set deck [lindex $argv 1]
    if {$deck eq ""} {
        set deck benches/primitives_op.sp
    }
    if {[catch {
        set cells [expected_cells $deck]
        set found [currents $log]
        set pairs {}
        set arrays {}
        foreach cell $cells {
            if {[lindex [cell_kind $cell] 0] eq "pair"} {
                lappend pairs $cell
            } else {
                lappend arrays $cell
            }
        }
        set figures {}
        foreach {figure group} [list mismatch_pct $pairs array_mismatch_pct $arrays] {
            if {[llength $group]} {
                lappend figures $figure [worst $group $found]
            }
        }
        set figures
    } result]} {
        puts stderr "worst_mismatch: $result"
        exit 1
    }
    foreach {figure worst} $result {
        lassign $worst cell value
        puts "worst cell $cell"
        puts [format "%s = %.4f" $figure $value]
    }
}
