# Post script of the primitives op bench: the worst systematic drain-current
# mismatch between the two halves of any cell, from the run's log.
#   tclsh benches/worst_mismatch.tcl ?log? ?deck?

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
        if {[llength $fields] != 4} {
            error "unparsed line in $log: $line"
        }
        lassign $fields -> cell a b
        foreach value [list $a $b] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "unparsed current \"$value\" of $cell in $log"
            }
        }
        if {[dict exists $found $cell]} {
            error "$cell is reported twice in $log"
        }
        dict set found $cell [list $a $b]
    }
    close $channel
    return $found
}

# Mismatch in percent of the mean of the two currents.
proc mismatch {a b} {
    set mean [expr {(abs($a) + abs($b)) / 2.0}]
    if {$mean <= 0} {
        error "no drain current"
    }
    return [expr {100.0 * abs(abs($a) - abs($b)) / $mean}]
}

proc worst {cells found} {
    set worst -1
    set name ""
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no currents for $cell"
        }
        if {[catch {mismatch {*}[dict get $found $cell]} value]} {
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
    if {[catch {worst [expected_cells $deck] [currents $log]} result]} {
        puts stderr "worst_mismatch: $result"
        exit 1
    }
    lassign $result cell value
    puts "worst cell $cell"
    puts [format "mismatch_pct = %.4f" $value]
}
