# Crossing run of the LO tile schematic at corners between the
# specification's own, through signoff sim and outside CI. Run from the
# project root:
#   tclsh benches/crossing_study.tcl

# The finger study is sourced before any variable here is set, because in
# Tcl 8 a plain set inside a namespace writes a global of the same name.
namespace eval finger {
    source [file join [file dirname [info script]] finger_study.tcl]
}

variable crossing_folder build/study/crossing
variable base_config signoff/lo_tile.toml
variable limits_file signoff/lo_tile.limits.toml
variable benches {bias ac noise}
variable parallel_runs 2

# name, transistors, passives, temperature, supply
variable crossings {
    {ss_cold_1v3             ss typical -40 1.3}
    {ff_hot_1v1_low_passives ff low     125 1.1}
    {sf_cold_1v1             sf typical -40 1.1}
    {sf_cold_1v3             sf typical -40 1.3}
    {sf_hot_1v1              sf typical 125 1.1}
    {sf_hot_1v3              sf typical 125 1.3}
    {fs_cold_1v1             fs typical -40 1.1}
    {fs_cold_1v3             fs typical -40 1.3}
    {fs_hot_1v1              fs typical 125 1.1}
    {fs_hot_1v3              fs typical 125 1.3}
    {tt_cold_high_passives   tt high    -40 1.2}
    {tt_hot_high_passives    tt high    125 1.2}
    {tt_cold_low_passives    tt low     -40 1.2}
    {tt_hot_low_passives     tt low     125 1.2}
}

# limits
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    return $text
}

# The [[spec]] rows of the limits file, each a dict of name, figure, unit,
# max and min where given, stretch, samples and at ({key {low high}}).
proc spec_rows {text} {
    set rows {}
    set row {}
    set in_spec 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_spec} {
                lappend rows $row
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set row [dict create at {}]
            continue
        }
        if {!$in_spec || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$key eq "at"} {
            foreach {whole name list} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} $value] {
                set points [lmap point [split $list ,] {string trim $point}]
                foreach point $points {
                    if {![finger::finite_number $point]} {
                        error "unparsed point \"$point\" of $name in \"$line\""
                    }
                }
                dict set row at $name [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
            }
            continue
        }
        dict set row $key [toml_value $value]
    }
    if {$in_spec} {
        lappend rows $row
    }
    return $rows
}

# The rows that a single run judges: no samples, not stretch, on our benches.
proc plain_rows {rows benches} {
    set result {}
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "a \[\[spec\]\] row without name or figure"
        }
        if {[dict exists $row samples] || ([dict exists $row stretch] && [dict get $row stretch] eq "true")} continue
        set name [dict get $row name]
        if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
            error "unparsed figure \"[dict get $row figure]\" of row $name"
        }
        if {$bench ni $benches} continue
        if {![dict exists $row max] && ![dict exists $row min]} {
            error "row $name has no limit"
        }
        foreach key {max min} {
            if {[dict exists $row $key] && ![finger::finite_number [dict get $row $key]]} {
                error "garbled $key \"[dict get $row $key]\" of row $name"
            }
        }
        dict set row bench $bench
        dict set row short $figure
        lappend result $row
    }
    foreach bench $benches {
        if {![llength [bench_rows $result $bench]]} {
            error "no row judges the $bench bench"
        }
    }
    return $result
}

proc bench_rows {rows bench} {
    set result {}
    foreach row $rows {
        if {[dict get $row bench] eq $bench} {
            lappend result $row
        }
    }
    return $result
}

# A crossing outside a row's range of temperature or supply is not one the
# specification allows.
proc check_ranges {crossings rows} {
    foreach crossing $crossings {
        lassign $crossing name process passives temp vdd
        foreach row $rows {
            foreach {key value} [list temp $temp vdd $vdd] {
                if {![dict exists $row at $key]} continue
                lassign [dict get $row at $key] low high
                if {$value < $low || $value > $high} {
                    error "$name at $key $value is outside row [dict get $row name] ($low to $high)"
                }
            }
        }
    }
}

# configuration
proc crossing_config {base crossings} {
    set text "# written by benches/crossing_study.tcl\ninclude = \"$base\"\n"
    foreach crossing $crossings {
        lassign $crossing name process passives temp vdd
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        if {$passives ne "typical"} {
            append text "res = \"$passives\"\ncap = \"$passives\"\n"
        }
    }
    return $text
}

# reading signoff sim
# The line of a run is "BENCH CORNER temp=T vdd=V: name=value, ..." with
# vdd only where --at set it, and "and N more" where signoff cut it.
proc run_line {output bench corner temp vdd} {
    set found {}
    set runs ""
    foreach line [split $output \n] {
        regexp {; runs in (\S+)$} $line -> runs
        if {![regexp {^(\S+) (\S+) temp=(\S+)(?: vdd=(\S+))?: (.*)$} $line -> line_bench line_corner line_temp line_vdd rest]} continue
        if {$line_bench ne $bench || $line_corner ne $corner} continue
        if {[llength $found]} {
            error "$bench at $corner is printed twice"
        }
        set found [list $line_temp $line_vdd $rest]
    }
    if {![llength $found]} {
        error "no line of $bench at $corner"
    }
    lassign $found line_temp line_vdd rest
    if {[string match ngspice:* $rest]} {
        error "$bench at $corner failed: $rest"
    }
    if {![finger::finite_number $line_temp] || $line_temp != $temp} {
        error "$bench at $corner ran at temp=$line_temp, not $temp"
    }
    if {$vdd eq ""} {
        if {$line_vdd ne ""} {
            error "$bench at $corner ran at vdd=$line_vdd, not the corner's"
        }
    } elseif {![finger::finite_number $line_vdd] || $line_vdd != $vdd} {
        error "$bench at $corner ran at vdd=$line_vdd, not $vdd"
    }
    if {$runs eq ""} {
        error "no run folder in the output of $bench at $corner"
    }
    lassign [finger::shown_figures $rest "of $bench at $corner"] shown more
    set folder ${corner}_temp_$line_temp
    if {$line_vdd ne ""} {
        append folder _vdd_$line_vdd
    }
    return [list $shown $more [file join $runs $bench $folder]]
}

# The verdict signoff printed for each row, met or missed.
proc signoff_verdicts {output} {
    set verdicts [dict create]
    foreach {whole row verdict} [regexp -all -inline -line {^row (\w+), (met|missed) } $output] {
        dict set verdicts $row $verdict
    }
    return $verdicts
}

# A post script's figures go to post.log beside the deck's run.log, so the
# figures of a run are read from both.
proc run_figures {output status bench corner temp vdd names} {
    lassign [run_line $output $bench $corner $temp $vdd] shown more folder
    set text [finger::read_text [file join $folder run.log]]
    if {[file exists [file join $folder post.log]]} {
        append text \n [finger::read_text [file join $folder post.log]]
    }
    set figures [finger::checked_figures $shown $more [finger::log_figures $text] $names]
    if {$status != 0 && ($status != 1 || "missed" ni [dict values [signoff_verdicts $output]])} {
        error "signoff sim of $bench at $corner exited $status with no missed row"
    }
    return $figures
}

# judging
proc limit_text {row} {
    set parts {}
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    return [join $parts " and "]
}

# The least distance to a limit, negative when the row is missed. As in
# signoff, a lone max of zero or more is not met by a negative figure.
proc margin {row value} {
    set margins {}
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
        if {![dict exists $row min] && [dict get $row max] >= 0 && $value < 0} {
            lappend margins $value
        }
    }
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc met {row value} {
    expr {[margin $row $value] >= 0}
}

# The value of least margin over the crossings, as {value crossing}.
proc worst {row crossings values} {
    if {![llength $crossings] || [llength $crossings] != [llength $values]} {
        error "[llength $crossings] crossings for [llength $values] values"
    }
    set result {}
    foreach crossing $crossings value $values {
        if {![llength $result] || [margin $row $value] < [margin $row [lindex $result 0]]} {
            set result [list $value $crossing]
        }
    }
    return $result
}

# runs
proc sim_command {config crossing bench out} {
    lassign $crossing name process passives temp vdd
    set command [list signoff sim $config $bench --corner $name --at temp=$temp]
    if {$bench eq "bias"} {
        lappend command --at vdd=$vdd
    }
    lappend command --samples 0 -j 1 --out $out
    return $command
}

proc run_folder {crossing bench} {
    variable crossing_folder
    file join $crossing_folder runs [lindex $crossing 0]_$bench
}

# Runs each job {key command} with at most $parallel_runs at once, and
# returns {key {output status}} for each.
proc run_jobs {jobs} {
    variable parallel_runs
    variable pending $jobs
    variable running 0
    variable finished [dict create]
    variable outputs [dict create]
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $parallel_runs} {
            set pending [lassign $pending job]
            lassign $job key command
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            dict set outputs $channel [list $key ""]
            fileevent $channel readable [namespace code [list job_output $channel]]
            incr running
        }
        vwait [namespace which -variable running]
    }
    return $finished
}

proc job_output {channel} {
    variable outputs
    variable finished
    variable running
    lassign [dict get $outputs $channel] key text
    append text [read $channel]
    dict set outputs $channel [list $key $text]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            append text \n$problem
            set status -1
        } else {
            set status [lindex $code 2]
        }
    }
    dict set finished $key [list $text $status]
    incr running -1
}

proc condition_text {crossing} {
    lassign $crossing name process passives temp vdd
    return "$process, $passives R and C, $temp C, $vdd V"
}

proc main {} {
    variable crossing_folder
    variable base_config
    variable limits_file
    variable benches
    variable crossings

    set rows [plain_rows [spec_rows [finger::read_text $limits_file]] $benches]
    check_ranges $crossings $rows

    set config $crossing_folder/crossing.toml
    finger::write_text $config [crossing_config $base_config $crossings]
    if {[catch {exec signoff validate $config 2>@1} problem]} {
        error "signoff refuses $config: $problem"
    }

    # one run for each crossing and bench
    set jobs {}
    foreach crossing $crossings {
        foreach bench $benches {
            lappend jobs [list [list [lindex $crossing 0] $bench] [sim_command $config $crossing $bench [run_folder $crossing $bench]]]
        }
    }
    set finished [run_jobs $jobs]

    set problems {}
    set values [dict create]
    foreach crossing $crossings {
        lassign $crossing name process passives temp vdd
        foreach bench $benches {
            lassign [dict get $finished [list $name $bench]] output status
            set bench_rows [bench_rows $rows $bench]
            set names [lsort -unique [lmap row $bench_rows {dict get $row short}]]
            if {[catch {run_figures $output $status $bench $name $temp [expr {$bench eq "bias" ? $vdd : ""}] $names} figures]} {
                lappend problems "$bench at $name: $figures"
                continue
            }
            set verdicts [signoff_verdicts $output]
            foreach row $bench_rows {
                set row_name [dict get $row name]
                set value [dict get $figures [dict get $row short]]
                set verdict [expr {[met $row $value] ? "met" : "missed"}]
                if {![dict exists $verdicts $row_name]} {
                    lappend problems "$bench at $name: signoff judged no row $row_name"
                } elseif {[dict get $verdicts $row_name] ne $verdict} {
                    lappend problems "$bench at $name: row $row_name is $verdict here but [dict get $verdicts $row_name] in signoff"
                }
                dict set values $row_name $name $value
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }

    # every figure at every crossing
    set table [list {crossing conditions row value unit limit met run}]
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        foreach row $rows {
            set value [dict get $values [dict get $row name] $name]
            lappend table [list $name [condition_text $crossing] [dict get $row name] $value [dict get $row unit] \
                [limit_text $row] [expr {[met $row $value] ? "yes" : "NO"}] \
                [run_folder $crossing [dict get $row bench]]]
        }
    }

    # worst of each row
    set names [lmap crossing $crossings {lindex $crossing 0}]
    set worst_table [list {row figure limit worst unit where met}]
    foreach row $rows {
        set row_values [lmap name $names {dict get $values [dict get $row name] $name}]
        lassign [worst $row $names $row_values] value where
        lappend worst_table [list [dict get $row name] [dict get $row figure] [limit_text $row] $value \
            [dict get $row unit] $where [expr {[met $row $value] ? "yes" : "NO"}]]
    }

    set text "[finger::markdown $table]\n\n[finger::markdown $worst_table]\n"
    finger::write_text $crossing_folder/table.md "<!-- written by benches/crossing_study.tcl -->\n$text"
    puts -nonewline $text
    puts "\nconfiguration $config, runs under $crossing_folder/runs"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main problem]} {
        puts stderr "crossing_study: $problem"
        exit 1
    }
}
