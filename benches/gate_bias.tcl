# Post script of the bias bench: the magnitude of the deviation of the worst
# of the four gate levels from the stored nominal, plus the tolerance on that
# nominal (review R2, R14).
#   tclsh benches/gate_bias.tcl ?log? ?params.tcl?

source [file join [file dirname [file normalize [info script]]] files.tcl]

variable gate_names {gate_ip gate_in gate_qp gate_qn}

# Points of tolerance, in percent, that the nominal may sit from the
# extracted tt level; the figure adds it so that a nominal at the edge of its
# tolerance never hides a real miss.
variable nominal_tolerance_pct 0.1

proc gate_levels {log} {
    variable gate_names
    set channel [open $log]
    set text [read $channel]
    close $channel
    set levels [dict create]
    foreach line [split $text \n] {
        if {![regexp {^gate\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "unparsed line in $log: $line"
        }
        lassign $fields word name value
        if {$name ni $gate_names} {
            error "unknown gate $name in $log"
        }
        if {![finite_number $value]} {
            error "unparsed level \"$value\" of $name in $log"
        }
        if {[dict exists $levels $name]} {
            error "$name is reported twice in $log"
        }
        dict set levels $name $value
    }
    foreach name $gate_names {
        if {![dict exists $levels $name]} {
            error "no level for $name in $log"
        }
    }
    return $levels
}

proc stored_nominal {path} {
    set params [read_params $path]
    if {![dict exists $params gate_bias_nominal]} {
        error "no gate_bias_nominal in $path"
    }
    set nominal [dict get $params gate_bias_nominal]
    if {![finite_number $nominal] || $nominal <= 0} {
        error "gate_bias_nominal \"$nominal\" in $path is not a positive number"
    }
    return $nominal
}

# The gate furthest from the nominal, as {gate percent}, percent being the
# magnitude of its deviation plus the tolerance.
proc worst_gate {levels nominal} {
    variable nominal_tolerance_pct
    set worst {}
    dict for {name value} $levels {
        set deviation [expr {100.0 * abs($value - $nominal) / $nominal}]
        if {![llength $worst] || $deviation > [lindex $worst 1]} {
            set worst [list $name $deviation]
        }
    }
    if {![llength $worst]} {
        error "no gate levels"
    }
    lset worst 1 [expr {[lindex $worst 1] + $nominal_tolerance_pct}]
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    lassign $argv log params
    if {$log eq ""} {
        set log $directory/run.log
    }
    if {$params eq ""} {
        set params lib/params.tcl
    }
    if {[catch {
        worst_gate [gate_levels $log] [stored_nominal $params]
    } result]} {
        puts stderr "gate_bias: $result"
        exit 1
    }
    lassign $result name value
    puts "worst gate $name"
    puts [format "vgate_dev_pct = %.4f" $value]
}
