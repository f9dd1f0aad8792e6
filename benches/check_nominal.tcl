# Holds the stored gate-bias nominal to the sign-off run's level at tt, 27 C
# and 1.2 V (review R2, R14). The bias bench prints the magnitude of the
# deviation plus the 0.1 % tolerance, so the deviation at that condition is
# the figure less 0.1 %, and it must not exceed 0.1 %.
#   tclsh benches/check_nominal.tcl ?values.csv? ?netlist?

source [file join [file dirname [file normalize [info script]]] files.tcl]

variable nominal_tolerance_pct 0.1
variable nominal_condition "tt temp=27 vdd=1.2"

# The gate_bias figure of one netlist at the nominal condition, from the
# values.csv that signoff writes beside its report.
proc nominal_figure {path netlist} {
    variable nominal_condition
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the header of $path is \"[lindex $lines 0]\""
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "unparsed line in $path: $line"
        }
        lassign $fields row where value unit kind
        if {$row ne "gate_bias" || $where ne $nominal_condition || $kind ne $netlist} continue
        if {![finite_number $value]} {
            error "unparsed gate_bias value \"$value\" at $where in $path"
        }
        if {$unit ne "%"} {
            error "gate_bias at $where in $path is in \"$unit\", not %"
        }
        lappend found $value
    }
    if {![llength $found]} {
        error "no gate_bias value at $nominal_condition on the $netlist netlist in $path"
    }
    if {[llength $found] > 1} {
        error "gate_bias at $nominal_condition on the $netlist netlist is given [llength $found] times in $path"
    }
    return [lindex $found 0]
}

# The deviation of the run's level from the stored nominal, in percent, and
# whether it is within the tolerance.
proc nominal_deviation {figure} {
    variable nominal_tolerance_pct
    set deviation [expr {$figure - $nominal_tolerance_pct}]
    if {$deviation < -1e-9} {
        error "the gate_bias figure $figure % is below the tolerance it includes"
    }
    list [expr {max($deviation, 0.0)}] [expr {$deviation <= $nominal_tolerance_pct + 1e-9}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path netlist
    if {$path eq ""} {
        set path build/signoff/lo_tile/spec/values.csv
    }
    if {$netlist eq ""} {
        set netlist schematic
    }
    if {[catch {nominal_deviation [nominal_figure $path $netlist]} result]} {
        puts stderr "check_nominal: $result"
        exit 1
    }
    lassign $result deviation within
    set text [format "the %s gate level at %s is %.4f %% from the stored nominal" $netlist $nominal_condition $deviation]
    if {!$within} {
        puts stderr "check_nominal: $text, more than $nominal_tolerance_pct %; rerun the tt, 27 C, 1.2 V bias run and store its level as gate_bias_nominal_v in lib/sizing_input.txt"
        exit 1
    }
    puts "check_nominal: $text"
}
