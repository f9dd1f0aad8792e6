# Post script of the primitives op bench: the worst systematic mismatch
# between the matched groups of any pair, quad or mirror, and of any array,
# from the run's log. Devices are only required to report their current.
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
        if {[llength $fields] < 3} {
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

# Greatest distance of one current from the mean of all, in percent of it.
proc worst_from_mean {args} {
    set magnitudes [lmap value $args {expr {abs($value)}}]
    set mean [expr {[tcl::mathop::+ {*}$magnitudes] / double([llength $magnitudes])}]
    if {$mean <= 0} {
        error "no current"
    }
    set worst 0.0
    foreach magnitude $magnitudes {
        set worst [expr {max($worst, abs($magnitude - $mean))}]
    }
    return [expr {100.0 * $worst / $mean}]
}

# Error of a mirror's output against ratio times its reference, in percent.
proc ratio_error {ratio reference output} {
    set reference [expr {abs($reference)}]
    if {$reference <= 0} {
        error "no reference current"
    }
    return [expr {100.0 * abs(abs($output) / ($ratio * $reference) - 1)}]
}

# The currents of every cell, each the count its kind expects.
proc cell_currents {cells found} {
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no currents for $cell"
        }
        set values [dict get $found $cell]
        set groups [lindex [cell_kind $cell] 1]
        if {[llength $values] != $groups} {
            error "$cell has [llength $values] currents, not $groups"
        }
    }
}

# The cell of greatest systematic mismatch and its figure in percent: the
# spread of a pair's or an array's groups, a quad's worst device against
# the mean of the four, a mirror's ratio error.
proc worst {cells found} {
    cell_currents $cells $found
    set worst -1
    set name ""
    foreach cell $cells {
        set values [dict get $found $cell]
        lassign [cell_kind $cell] kind groups ratio
        switch -- $kind {
            quad {set status [catch {worst_from_mean {*}$values} value]}
            mirror {set status [catch {ratio_error $ratio {*}$values} value]}
            default {set status [catch {mismatch {*}$values} value]}
        }
        if {$status} {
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
        cell_currents $cells $found
        set pairs {}
        set arrays {}
        set kinds [dict create]
        foreach cell $cells {
            set kind [lindex [cell_kind $cell] 0]
            switch -- $kind {
                pair - quad - mirror {lappend pairs $cell}
                resarray - caparray {lappend arrays $cell}
                default continue
            }
            dict lappend kinds [expr {[is_pmos $cell] ? "pMOS $kind" : $kind}] $cell
        }
        set figures {}
        foreach {figure group} [list mismatch_pct $pairs array_mismatch_pct $arrays] {
            if {[llength $group]} {
                lappend figures $figure [worst $group $found]
            }
        }

        # the worst of each kind, for the record; these lines are no figures
        set notes {}
        dict for {kind group} $kinds {
            lappend notes [list $kind {*}[worst $group $found]]
        }
        list $figures $notes
    } result]} {
        puts stderr "worst_mismatch: $result"
        exit 1
    }
    lassign $result figures notes
    foreach note $notes {
        lassign $note kind cell value
        puts [format "worst %s: %s at %.4f %%" $kind $cell $value]
    }
    foreach {figure worst} $figures {
        lassign $worst cell value
        puts "worst cell $cell"
        puts [format "%s = %.4f" $figure $value]
    }
}
