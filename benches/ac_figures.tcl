namespace eval sizing {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib sizing.tcl]
}

variable ac_columns {lo_p lo_n gate_ip gate_in gate_qp gate_qn}
variable ac_least_points 19

source [file join [file dirname [file normalize [info script]]] files.tcl]

# The table that the deck's wrdata writes: a header, then the frequency and
# the real and imaginary part of each column, one frequency a line. Returns
# {frequencies phasors}, phasors a dict from column to a list of {re im}.
proc read_table {path} {
    variable ac_columns
    variable ac_least_points
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected frequency
    foreach column $ac_columns {
        lappend expected v($column) v($column)
    }
    if {$header ne $expected} {
        error "the header of $path is \"$header\", not \"$expected\""
    }

    set frequencies {}
    set phasors [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "unparsed line $number in $path: $line"
        }
        foreach value $fields {
            if {![finite_number $value]} {
                error "unparsed value \"$value\" on line $number of $path"
            }
        }
        set frequency [lindex $fields 0]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "frequencies do not rise on line $number of $path"
        }
        lappend frequencies $frequency
        set k 1
        foreach column $ac_columns {
            dict lappend phasors $column [lrange $fields $k [expr {$k + 1}]]
            incr k 2
        }
    }
    if {[llength $frequencies] < $ac_least_points} {
        error "$path holds [llength $frequencies] frequencies, fewer than $ac_least_points"
    }
    return [list $frequencies $phasors]
}

# Worst figures in the band and the least gain at its top, as a dict of
# {frequency value} pairs (gain as {gate value}).
proc ac_figures {frequencies phasors low high} {
    set slack [expr {1e-6 * $high}]
    if {[lindex $frequencies 0] > $low + $slack || [lindex $frequencies end] < $high - $slack} {
        error "the sweep from [lindex $frequencies 0] Hz to [lindex $frequencies end] Hz does not cover the band $low Hz to $high Hz"
    }
    set figures [dict create image {} phase {} amplitude {}]
    set top ""
    set index 0
    foreach frequency $frequencies {
        set i [sizing::csub [lindex [dict get $phasors gate_ip] $index] [lindex [dict get $phasors gate_in] $index]]
        set q [sizing::csub [lindex [dict get $phasors gate_qp] $index] [lindex [dict get $phasors gate_qn] $index]]
        dict lappend figures image [sizing::image_ratio_db $i $q]
        dict lappend figures phase [sizing::phase_error_deg $i $q]
        dict lappend figures amplitude [sizing::amplitude_imbalance_db $i $q]
        if {abs($frequency - $high) <= $slack} {
            set top $index
        }
        incr index
    }
    dict for {name values} $figures {
        dict set figures $name [sizing::worst_in_band $frequencies $values $low $high]
    }
    lassign [dict get $figures image] frequency image
    if {![finite_number $image]} {
        error "the image ratio at $frequency Hz is $image"
    }

    if {$top eq ""} {
        error "no frequency at the top of the band, $high Hz"
    }
    set pins [sizing::cabs [sizing::csub [lindex [dict get $phasors lo_p] $top] [lindex [dict get $phasors lo_n] $top]]]
    if {$pins == 0} {
        error "no signal between lo_p and lo_n at $high Hz"
    }
    set least {}
    foreach gate {gate_ip gate_in gate_qp gate_qn} {
        set magnitude [sizing::cabs [lindex [dict get $phasors $gate] $top]]
        if {$magnitude == 0} {
            error "no signal on $gate at $high Hz"
        }
        set gain [expr {20 * log10($magnitude / $pins)}]
        if {![llength $least] || $gain < [lindex $least 1]} {
            set least [list $gate $gain]
        }
    }
    dict set figures gain $least
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    lassign $argv table input
    if {$table eq ""} {
        set table $directory/ac_gates.txt
    }
    if {$input eq ""} {
        set input lib/sizing_input.txt
    }
    if {[catch {
        set band [sizing::read_input $input]
        lassign [read_table $table] frequencies phasors
        ac_figures $frequencies $phasors [expr {[dict get $band band_low_ghz] * 1e9}] \
            [expr {[dict get $band band_high_ghz] * 1e9}]
    } figures]} {
        puts stderr "ac_figures: $figures"
        exit 1
    }
    foreach {name figure} {image image_ratio_dbc phase phase_error_deg amplitude amplitude_imbalance_db} {
        lassign [dict get $figures $name] frequency value
        puts [format "worst %s at %.4g GHz" $name [expr {$frequency * 1e-9}]]
        puts [format "%s = %.4f" $figure $value]
    }
    lassign [dict get $figures gain] gate value
    puts "least gain on $gate"
    puts [format "gain_db = %.4f" $value]
}
