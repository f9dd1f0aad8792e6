# Finger width of the mixer devices and their replica bias, compared through
# signoff sim on the kit's combined models. Run from the project root:
#   tclsh benches/finger_study.tcl

source [file join [file dirname [file normalize [info script]]] files.tcl]

set study_folder build/study
set reference_current 10e-6
set reference_units 4
set unit_width 5
set unit_length 4
set tolerance_pct 0.1
set deviation_limit_pct 15
set sizing_cgg_per_um 1.32
set sizing_device_width 5
set gain_db_per_10ff 1.1

# finger width, finger count and source unit counts of each geometry
set geometries {
    {5    1 {30 36 40 44}}
    {4.95 1 {36}}
    {2.5  2 {30 36 40 44 50}}
    {1.25 4 {30 36 40 44}}
    {2    2 {24 29 32 35}}
    {0.7  4 {17 20 23 25}}
    {0.9  4 {22 26 29 32}}
    {0.95 4 {24 28 30 34}}
    {3    2 {36 43 48}}
    {3.05 2 {36 43 48}}
    {1.5  4 {36 43 48}}
    {3.5  2 {42 46 50}}
    {4    2 {44 48}}
    {2    4 {44 48}}
    {4.5  2 {44 48}}
    {5    2 {40 44}}
}

proc candidates {geometries} {
    set result {}
    foreach geometry $geometries {
        lassign $geometry width fingers unit_counts
        foreach units $unit_counts {
            set name [format w%s_f%d_u%d [string map {. p} $width] $fingers $units]
            lappend result [dict create name $name width $width fingers $fingers units $units]
        }
    }
    return $result
}

proc total_width {candidate} {
    expr {[dict get $candidate width] * [dict get $candidate fingers]}
}

proc finger_lines {prefix drain gate source body width fingers} {
    set lines {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend lines "x${prefix}_$finger $drain $gate $source $body sky130_fd_pr__nfet_01v8_lvt w=$width l=0.15"
    }
    return $lines
}

# cells
proc bias_cell {candidates} {
    set ports {}
    set body {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        lappend ports vdd_$name iref_$name rep_$name
        for {set unit 1} {$unit <= $::reference_units} {incr unit} {
            lappend body "xr${name}_$unit iref_$name iref_$name vdd_$name vdd_$name sky130_fd_pr__pfet_01v8_lvt w=$::unit_width l=$::unit_length"
        }
        for {set unit 1} {$unit <= [dict get $candidate units]} {incr unit} {
            lappend body "xs${name}_$unit rep_$name iref_$name vdd_$name vdd_$name sky130_fd_pr__pfet_01v8_lvt w=$::unit_width l=$::unit_length"
        }
        lappend body {*}[finger_lines n$name rep_$name rep_$name vss vss [dict get $candidate width] [dict get $candidate fingers]]
    }
    return "* written by benches/finger_study.tcl\n.subckt finger_study_bias [join $ports] vss\n[join $body \n]\n.ends finger_study_bias\n"
}

proc gate_cell {candidates} {
    set ports {}
    set body {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        lappend ports gate_$name drain_$name
        lappend body {*}[finger_lines m$name drain_$name gate_$name vss vss [dict get $candidate width] [dict get $candidate fingers]]
    }
    return "* written by benches/finger_study.tcl\n.subckt finger_study_gate [join $ports] vss\n[join $body \n]\n.ends finger_study_gate\n"
}

# decks

# supply and reference sink of one candidate's bias copy
proc bias_sources {name} {
    list "vsupply_$name vdd_$name 0 {vdd}" "isink_$name iref_$name 0 $::reference_current"
}

proc bias_deck {candidates} {
    set nets {}
    set sources {}
    set prints {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        lappend nets vdd_$name iref_$name rep_$name
        lappend sources {*}[bias_sources $name]
        lappend prints "echo \"vrep_$name = \$&v(rep_$name)\"" \
            "let idd_$name = -i(vsupply_$name)*1e6" "echo \"idd_$name = \$&idd_$name\""
    }
    return "finger study replica bias, written by benches/finger_study.tcl\nxbias [join $nets] 0 finger_study_bias\n[join $sources \n]\n.control\nop\n[join $prints \n]\n.endc\n.end\n"
}

# Each gate sits at its candidate's replica voltage through a unity buffer,
# which keeps the AC off the replica. The series source carries 1 V of AC,
# so the imaginary part of the gate current over 2 pi f is Cgg directly. A
# second run moves the AC to the drain for the channel conductance at 0 V,
# which sets the mixer's conversion.
proc gate_deck {candidates} {
    set nets {}
    set devices {}
    set sources {}
    set capacitances {}
    set moves {}
    set conductances {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        lappend nets vdd_$name iref_$name rep_$name
        lappend devices gate_$name drain_$name
        lappend sources {*}[bias_sources $name] \
            "ebuffer_$name level_$name 0 rep_$name 0 1" "vgate_$name gate_$name level_$name dc 0 ac 1" \
            "vdrain_$name drain_$name 0 dc 0 ac 0"
        lappend capacitances "let cgg_$name = -imag(i(vgate_$name))/(2*pi*1e9)*1e15" "echo \"cgg_$name = \$&cgg_$name\""
        lappend moves "alter vgate_$name acmag = 0" "alter vdrain_$name acmag = 1"
        lappend conductances "let gon_$name = -real(i(vdrain_$name))*1e3" "echo \"gon_$name = \$&gon_$name\""
    }
    return "finger study gate capacitance, written by benches/finger_study.tcl\nxbias [join $nets] 0 finger_study_bias\nxgate [join $devices] 0 finger_study_gate\n[join $sources \n]\n.control\nac lin 1 1e9 1e9\n[join $capacitances \n]\n[join $moves \n]\nac lin 1 1e6 1e6\n[join $conductances \n]\n.endc\n.end\n"
}

# sf and fs are not corners of the specification but the crossing study needs them.
proc study_config {folder} {
    set text "# written by benches/finger_study.tcl\nkind = \"analog\"\nkit = \"sky130\"\n\n"
    foreach process {tt ss ff sf fs} {
        append text "\[\[corner\]\]\nname = \"$process\"\nprocess = \"$process\"\nvdd = 1.2\ntemp = 27\n\n"
    }
    append text "\[spice\]\ninit = \[\"set num_threads=1\"\]\n\n"
    foreach cell {finger_study_bias finger_study_gate} {
        append text "\[\[cell\]\]\nname = \"$cell\"\nlayout = \"\"\nschematic = \"$folder/$cell.spice\"\n\n"
    }
    foreach bench {bias gate} {
        append text "\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$folder/$bench.sp\"\n\n"
    }
    return $text
}

# reading signoff sim

# signoff sim prints one line for each run, with the first figures only
# ("... and 38 more"), so every figure is read from the run's own log and
# checked against the line: the count, and each value the line shows.
proc console_line {output bench corner temp vdd} {
    set found {}
    set runs ""
    foreach line [split $output \n] {
        if {[regexp {; runs in (\S+)$} $line -> folder]} {
            set runs $folder
        }
        if {![regexp {^(\S+) (\S+) temp=(\S+) vdd=(\S+): (.*)$} $line -> line_bench line_corner line_temp line_vdd rest]} continue
        if {$line_bench ne $bench || $line_corner ne $corner} continue
        if {![finite_number $line_temp] || ![finite_number $line_vdd]} {
            error "unparsed condition in \"$line\""
        }
        if {$line_temp != $temp || $line_vdd != $vdd} continue
        if {[llength $found]} {
            error "$bench at $corner, $temp C, $vdd V is printed twice"
        }
        set found [list $rest $line_temp $line_vdd]
    }
    if {![llength $found]} {
        error "no line of $bench at $corner, $temp C, $vdd V"
    }
    lassign $found rest line_temp line_vdd
    if {[string match ngspice:* $rest]} {
        error "$bench at $corner, $temp C, $vdd V failed: $rest"
    }
    if {$runs eq ""} {
        error "no run folder in the output of $bench at $corner, $temp C, $vdd V"
    }
    lassign [shown_figures $rest "at $corner, $temp C, $vdd V" "" "of $bench at $corner, $temp C, $vdd V"] shown more
    set log [file join $runs $bench ${corner}_temp_${line_temp}_vdd_$line_vdd run.log]
    return [list $shown $more $log]
}

proc run_sim {config bench corner temp vdd names} {
    set out [file join $::study_folder runs ${bench}_${corner}_${temp}_$vdd]
    set command [list signoff sim $config $bench --corner $corner --at temp=$temp --at vdd=$vdd -j 1 --out $out]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim failed at $corner, $temp C, $vdd V: $output"
    }
    lassign [console_line $output $bench $corner $temp $vdd] shown more log
    if {[catch {checked_figures $shown $more [log_figures [read_text $log]] $names} figures]} {
        error "$bench at $corner, $temp C, $vdd V: $figures"
    }
    return $figures
}

# deviation and the figure of the gate_bias row
proc deviation_pct {value nominal} {
    expr {100.0 * ($value - $nominal) / $nominal}
}

proc row_figure {value nominal} {
    expr {abs([deviation_pct $value $nominal]) + $::tolerance_pct}
}

# The greatest value over the conditions, as {value condition}.
proc greatest {conditions values} {
    if {![llength $conditions] || [llength $conditions] != [llength $values]} {
        error "[llength $conditions] conditions for [llength $values] values"
    }
    set best {}
    foreach condition $conditions value $values {
        if {![llength $best] || $value > [lindex $best 0]} {
            set best [list $value $condition]
        }
    }
    return $best
}

proc condition_label {condition} {
    lassign $condition corner temp vdd
    return "$corner $temp C $vdd V"
}

proc main {} {
    set folder $::study_folder
    set config $folder/finger_study.toml
    set all [candidates $::geometries]
    set names [lmap candidate $all {dict get $candidate name}]
    set bias_names {}
    foreach name $names {
        lappend bias_names vrep_$name idd_$name
    }

    write_text $folder/finger_study_bias.spice [bias_cell $all]
    write_text $folder/finger_study_gate.spice [gate_cell $all]
    write_text $folder/bias.sp [bias_deck $all]
    write_text $folder/gate.sp [gate_deck $all]
    write_text $config [study_config $folder]

    # nominal, and the gate capacitance at the nominal levels
    set nominal_condition {tt 27 1.2}
    set results [dict create]
    dict set results $nominal_condition [run_sim $config bias {*}$nominal_condition $bias_names]
    set gate_names {}
    foreach name $names {
        lappend gate_names cgg_$name gon_$name
    }
    set gate_figures [run_sim $config gate {*}$nominal_condition $gate_names]

    # named conditions and the sign-off set
    set named {{ff 125 1.1} {sf 125 1.1} {ss -40 1.1} {fs -40 1.1}}
    set signoff_set {}
    foreach process {tt ss ff} {
        foreach temp {-40 27 125} {
            foreach vdd {1.1 1.2 1.3} {
                lappend signoff_set [list $process $temp $vdd]
            }
        }
    }
    foreach condition [lsort -unique [concat $named $signoff_set]] {
        if {![dict exists $results $condition]} {
            dict set results $condition [run_sim $config bias {*}$condition $bias_names]
        }
    }

    # table
    set header {candidate "total W (um)" "source units" "replica current (uA)" "uA/um" "gate level (V)"}
    foreach condition $named {
        lappend header "[condition_label $condition] (%)"
    }
    lappend header "worst row figure (%)" where "worst supply (uA)" where "Cgg (fF/um)" "Cgg (fF)" "gain cost (dB)" "channel conductance (mS)"
    set rows [list $header]
    set reference_cgg [expr {$::sizing_cgg_per_um * $::sizing_device_width}]
    foreach candidate $all {
        set name [dict get $candidate name]
        set width [total_width $candidate]
        set nominal [dict get $results $nominal_condition vrep_$name]
        set current [expr {[dict get $results $nominal_condition idd_$name] - $::reference_current * 1e6}]
        set row [list "[dict get $candidate width] x [dict get $candidate fingers]" [format %.2f $width] \
            [dict get $candidate units] [format %.1f $current] [format %.1f [expr {$current / $width}]] [format %.4f $nominal]]
        foreach condition $named {
            lappend row [format %+.2f [deviation_pct [dict get $results $condition vrep_$name] $nominal]]
        }
        lassign [greatest $signoff_set [lmap condition $signoff_set {
            row_figure [dict get $results $condition vrep_$name] $nominal
        }]] worst worst_where
        lassign [greatest $signoff_set [lmap condition $signoff_set {
            dict get $results $condition idd_$name
        }]] worst_supply supply_where
        set cgg [dict get $gate_figures cgg_$name]
        set cost [expr {$::gain_db_per_10ff * 2 * ($cgg - $reference_cgg) / 10.0}]
        lappend row [format %.2f $worst] [condition_label $worst_where] [format %.1f $worst_supply] \
            [condition_label $supply_where] [format %.3f [expr {$cgg / $width}]] [format %.2f $cgg] [format %+.2f $cost] \
            [format %.2f [dict get $gate_figures gon_$name]]
        lappend rows $row
    }

    set lines {}
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
        if {[llength $lines] == 1} {
            lappend lines "|[string repeat ---| [llength $row]]"
        }
    }
    set table [join $lines \n]
    write_text $folder/table.md "<!-- written by benches/finger_study.tcl -->\n$table\n"
    puts $table
    puts ""
    puts "row figure: magnitude of the deviation from the tt, 27 C, 1.2 V level plus $::tolerance_pct %, limit $::deviation_limit_pct %"
    puts "gain cost: $::gain_db_per_10ff dB per 10 fF a phase, two devices a phase, against [format %.2f $reference_cgg] fF a device in the sizing"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main problem]} {
        puts stderr "finger_study: $problem"
        exit 1
    }
}
