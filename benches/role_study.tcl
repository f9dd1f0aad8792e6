variable study_folder build/study/roles
variable base_config signoff/lo_tile.toml
variable path_schematic cells/lo_path.spice
variable path_layout build/mag/lo_path.mag
variable params_file lib/params.tcl
variable extracted_folder build/extracted
variable passes {schematic extracted extracted_ground}
variable condition_count 15
variable sample_corner tt
variable sample_count 40
variable sample_group_count 3
variable figure_names {image_ratio_dbc phase_error_deg amplitude_imbalance_db gain_db}
variable coupling_fraction 0.01
variable rc_folder build/study/roles/rc
variable logs_folder build/study/roles/logs
variable scaled_folder build/study/roles/scaled
variable budget_file lib/path_budget.txt
variable nodes_file build/study/roles/nodes.txt
variable jobs 4
variable frequency 1.8e9

# the worse side of each figure
variable senses {
    image_ratio_dbc        greatest
    phase_error_deg        greatest
    amplitude_imbalance_db greatest
    gain_db                least
}

# The plan's margin budget of each pass, as a limit by figure. The role
# cells' passes take the step of the extracted role cells under the
# schematic, and both lo_path passes the step of the extracted lo_path. The
# amplitude imbalance has no step of its own.
variable budget {
    schematic        {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    extracted        {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    extracted_ground {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    lo_path          {image_ratio_dbc {max -40} phase_error_deg {max 1.5} amplitude_imbalance_db {} gain_db {min -14}}
    lo_path_mismatch {image_ratio_dbc {max -40} phase_error_deg {max 1.5} amplitude_imbalance_db {} gain_db {min -14}}
}

source [file join [file dirname [file normalize [info script]]] files.tcl]

# the sizing script, for the names of the polyphase nodes
namespace eval sizing {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib sizing.tcl]
}

source [file join [file dirname [file normalize [info script]]] path_netlist.tcl]

# The coupling check of one polyphase role cell: every coupling between
# two phase nets above the fraction of the stage's branch capacitance.
proc coupling_failures {cell netlist nets branch} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set failures {}
    foreach coupling [dict get [couplings $netlist $nets] phase] {
        lassign $coupling a b tile_a tile_b value
        if {$value > $bound} {
            lappend failures "$cell: [net_text $a $tile_a] to [net_text $b $tile_b] [fF $value 4] fF, above [fF $bound 4] fF ([format %g [expr {100 * $coupling_fraction}]] % of [fF $branch] fF)"
        }
    }
    return $failures
}

# The sizing input's form of the wiring table and the branch wiring, in fF.
# Values are written to 0.1 fF, so that a new sizing whose unit sides move by
# one grid step gives the same file and the two files settle.
proc wiring_text {table branches header} {
    set lines [lmap line $header {string cat "# " $line}]
    dict for {node entry} $table {
        lappend lines [format "wiring_%s_ff %.1f" $node [expr {[lindex $entry 0] * 1e15}]]
    }
    set stage 0
    foreach value $branches {
        lappend lines [format "branch_stage%d_ff %.1f" [incr stage] [expr {$value * 1e15}]]
    }
    return [join $lines \n]\n
}

# worst picks

# The greatest and the least of a dict from condition to value, as
# {value condition}; the first listed wins a tie.
proc greatest {values} {
    set result {}
    dict for {condition value} $values {
        if {![llength $result] || $value > [lindex $result 0]} {
            set result [list $value $condition]
        }
    }
    return $result
}

proc least {values} {
    set result {}
    dict for {condition value} $values {
        if {![llength $result] || $value < [lindex $result 0]} {
            set result [list $value $condition]
        }
    }
    return $result
}

# The worst of each figure over the conditions or samples of a pass, as a
# dict from figure to {value condition}.
proc pass_worst {figures} {
    variable senses
    set result [dict create]
    dict for {name sense} $senses {
        set values [dict create]
        dict for {condition condition_figures} $figures {
            dict set values $condition [dict get $condition_figures $name]
        }
        dict set result $name [$sense $values]
    }
    return $result
}

proc budget_limit {pass name} {
    variable budget
    if {![dict exists $budget $pass $name]} {
        error "no budget of $name for pass $pass"
    }
    dict get $budget $pass $name
}

proc budget_text {pass name} {
    set limit [budget_limit $pass $name]
    if {![llength $limit]} {
        return "none"
    }
    lassign $limit kind value
    expr {$kind eq "max" ? "at most $value" : "at least $value"}
}

proc budget_verdict {pass name value} {
    set limit [budget_limit $pass $name]
    if {![llength $limit]} {
        return "-"
    }
    lassign $limit kind bound
    if {$kind eq "max"} {
        return [expr {$value <= $bound ? "met" : "missed"}]
    }
    expr {$value >= $bound ? "met" : "missed"}
}

# reading signoff sim

# The condition lines of signoff sim's output, as a dict from condition
# ("CORNER temp=T") to {shown more folder}: the figures on the line, the
# count that signoff cut from it, and the run folder.
proc console_conditions {output} {
    set runs [run_folder $output]
    set conditions [dict create]
    foreach line [split $output \n] {
        if {![regexp {^ac (\S+) temp=(\S+): (.*)$} $line -> corner temp rest]} continue
        set condition "$corner temp=$temp"
        if {[dict exists $conditions $condition]} {
            error "$condition is printed twice"
        }
        if {![regexp {^\w+=} $rest]} {
            error "no figures at $condition: $rest"
        }
        lassign [shown_figures $rest "at $condition" ac.] shown more
        dict set conditions $condition [list $shown $more [file join $runs ac ${corner}_temp_$temp]]
    }
    return $conditions
}

proc run_folder {output} {
    set runs ""
    foreach line [split $output \n] {
        regexp {; runs in (\S+)$} $line -> runs
    }
    if {$runs eq ""} {
        error "no run folder in the output"
    }
    return $runs
}

# Every condition's four figures from signoff sim's output and each run's
# post.log, as a dict from condition to a dict of figures.
proc pass_figures {output {count ""}} {
    variable condition_count
    variable figure_names
    if {$count eq ""} {
        set count $condition_count
    }
    set figures [dict create]
    dict for {condition entry} [console_conditions $output] {
        lassign $entry shown more folder
        set log [file join $folder post.log]
        if {![file exists $log]} {
            error "no post.log at $condition in $folder"
        }
        # Signoff prints at most four decimals, so a small figure may
        # differ from the log by 5e-5, and the check allows 1e-4 beside
        # its relative bound.
        if {[catch {checked_figures $shown $more [log_figures [read_text $log] ac.] $figure_names ac. 1e-4} logged]} {
            error "$condition: $logged"
        }
        foreach name $figure_names {
            dict set figures $condition $name [dict get $logged $name]
        }
    }
    if {[dict size $figures] != $count} {
        error "[dict size $figures] conditions, not $count"
    }
    return $figures
}

# The mismatch lines of signoff sim's output, as a dict from group
# ("CORNER temp=T") to {ranges more}: the least and the greatest of each
# figure over the group's samples as signoff printed them, and the count of
# figures that signoff cut from the line. Signoff prints no line for a
# sample, and names one "CORNER temp=T sample N".
proc console_samples {output} {
    set groups [dict create]
    foreach line [split $output \n] {
        if {![regexp {^ac (\S+) temp=(\S+) mismatch: (.*)$} $line -> corner temp rest]} continue
        set group "$corner temp=$temp"
        if {[dict exists $groups $group]} {
            error "the mismatch at $group is printed twice"
        }
        if {![regexp {^\w+=} $rest]} {
            error "no figures at $group mismatch: $rest"
        }
        dict set groups $group [shown_ranges $rest "at $group mismatch"]
    }
    return $groups
}

# The figures of a mismatch line, "name=least..greatest(sigma s), ... and N
# more", as {ranges more}. A figure that every sample gave alike is printed
# as one value.
proc shown_ranges {rest where} {
    set more 0
    regexp {^(.*) and (\d+) more$} $rest -> rest more
    set ranges [dict create]
    foreach field [split $rest ,] {
        set field [string trim $field]
        if {![regexp {^(\w+)=(\S.*)$} $field -> name value]} {
            error "unparsed figure \"$field\" $where"
        }
        regexp {^(.*)\(sigma [^()]*\)$} $value -> value
        set dots [string first .. $value]
        if {$dots < 0} {
            set range [list $value $value]
        } else {
            set range [list [string range $value 0 [expr {$dots - 1}]] [string range $value [expr {$dots + 2}] end]]
        }
        foreach bound $range {
            if {![finite_number $bound]} {
                error "garbled value \"$value\" of ac.$name $where"
            }
        }
        dict set ranges $name $range
    }
    list $ranges $more
}

# Every sample's four figures from the output of signoff sim with samples
# and each sample run's post.log, as a dict from sample to a dict of
# figures. Each group must have run samples samples, and each figure's least
# and greatest over a group's logs must be those that signoff printed.
proc sample_figures {samples groups output} {
    variable figure_names
    set runs [run_folder $output]
    set found [console_samples $output]
    if {[dict size $found] != $groups} {
        error "[dict size $found] mismatch groups, not $groups"
    }
    set figures [dict create]
    dict for {group entry} $found {
        lassign $entry ranges more
        lassign [split $group] corner temp
        set prefix [file join $runs ac ${corner}_[string map {= _} $temp]_sample]
        set runs_found [llength [glob -nocomplain -types d ${prefix}_*]]
        if {$runs_found != $samples} {
            error "$runs_found sample runs at $group, not $samples"
        }
        set logged_by_sample [dict create]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set name "$group sample $sample"
            set log [file join ${prefix}_$sample post.log]
            if {![file exists $log]} {
                error "no post.log at $name in ${prefix}_$sample"
            }
            if {[catch {checked_figures {} [expr {[dict size $ranges] + $more}] [log_figures [read_text $log] ac.] $figure_names ac.} logged]} {
                error "$name: $logged"
            }
            dict set logged_by_sample $name $logged
            foreach figure $figure_names {
                dict set figures $name $figure [dict get $logged $figure]
            }
        }
        dict for {figure range} $ranges {
            set values {}
            dict for {name logged} $logged_by_sample {
                if {![dict exists $logged $figure]} {
                    error "ac.$figure is printed by signoff at $group mismatch but not in the log of $name"
                }
                lappend values [dict get $logged $figure]
            }
            set least [tcl::mathfunc::min {*}$values]
            set greatest [tcl::mathfunc::max {*}$values]
            # signoff rounds as on the condition lines
            foreach printed $range value [list $least $greatest] {
                if {abs($value - $printed) > 1e-4 * abs($value) + 1e-4} {
                    error "at $group mismatch ac.$figure runs from [join $range { to }] in signoff's line but from $least to $greatest in the logs"
                }
            }
        }
    }
    return $figures
}

# variants

# One pass's folder and configuration. The extracted passes carry copies of
# the extracted netlists, which the configuration takes as the role cells'
# subcircuits.
proc write_variant {folder pass cells texts {kind ""}} {
    variable path_schematic
    if {$kind eq ""} {
        set kind $pass
    }
    set pass_folder [file join $folder $pass]
    file delete -force $pass_folder
    file mkdir $pass_folder
    set cell_folder [file dirname $path_schematic]
    switch -- $kind {
        schematic {
            set schematic "build/spice/{cell}.spice"
        }
        extracted - extracted_ground {
            foreach cell $cells {
                set text [dict get $texts $cell]
                if {$pass eq "extracted_ground"} {
                    set text [ground_only $text]
                }
                write_text [file join $pass_folder cells $cell.spice] $text
            }
            set schematic [file join $pass_folder cells {{cell}.spice}]
        }
        lo_path {
            # Signoff reads lo_path from the .include in lo_tile.spice, in
            # that file's folder, and not from lo_path's [[cell]]. So the
            # tile's schematics are copied beside the extracted lo_path.
            set schematic "build/spice/{cell}.spice"
            set copies [file join $pass_folder cells]
            file mkdir $copies
            foreach path [glob -directory $cell_folder *.spice] {
                file copy $path $copies
            }
            write_text [file join $copies [file tail $path_schematic]] [dict get $texts lo_path]
            set cell_folder $copies
        }
        default {
            error "unknown pass $pass"
        }
    }
    set config [file join $pass_folder study.toml]
    write_text $config [tile_study_config $cells $schematic $cell_folder {name ac deck benches/ac.sp post "tclsh benches/ac_figures.tcl"}]
    return $config
}

# One run of signoff sim on a pass's configuration, its runs in folder name
# and its output in name.out, read by reader. signoff sim exits non-zero
# when a row is missed, which an extracted pass may well do, so its status
# is not read. The reader fails unless every run gave its four figures.
proc simulate {config name options reader label} {
    variable jobs
    set pass_folder [file dirname $config]
    set runs [file join $pass_folder $name]
    catch {exec signoff sim $config ac {*}$options -j $jobs --out $runs 2>@1} output
    write_text $runs.out $output
    if {[catch {{*}$reader $output} figures]} {
        error "pass $label: $figures\n$output"
    }
    return $figures
}

proc run_pass {folder pass cells texts} {
    set config [write_variant $folder $pass $cells $texts]
    simulate $config runs {--samples 0} pass_figures $pass
}

# The lo_path pass at every condition and at every mismatch sample, as a
# dict from lo_path and lo_path_mismatch to the figures of each.
proc run_path_pass {folder extracted cells} {
    variable sample_corner
    variable sample_count
    variable sample_group_count
    set text [path_text $extracted]
    set netlist [path_netlist $text]
    set config [write_variant $folder lo_path $cells [dict create lo_path $text]]
    set resistors [llength [dict get $netlist resistors]]
    set result [dict create]
    dict set result lo_path [simulate $config runs {--samples 0} [list path_figures $resistors] lo_path]
    dict set result lo_path_mismatch [simulate $config samples [list --corner $sample_corner --samples $sample_count] \
        [list sample_figures $sample_count $sample_group_count] lo_path_mismatch]
    return $result
}

# The figures of the lo_path pass's conditions. Each run's netlist must
# hold the extracted lo_path, its resistors counted, because a run on the
# schematic lo_path would give figures as well.
proc count_figures {resistors count output} {
    path_figures $resistors $output $count
}

proc path_figures {resistors output {count ""}} {
    set figures [pass_figures $output $count]
    set netlists [glob -nocomplain [file join [run_folder $output] ac * cells.spice]]
    if {![llength $netlists]} {
        error "no run netlist cells.spice in [run_folder $output]"
    }
    foreach path $netlists {
        set text [read_text $path]
        set start [string first "\n.subckt lo_path " $text]
        set end [string first "\n.ends lo_path" $text $start]
        if {$start < 0 || $end < 0} {
            error "$path holds no lo_path"
        }
        set found [llength [regexp -all -line -inline {^[Rr]\S*\s} [string range $text $start $end]]]
        if {$found != $resistors} {
            error "the lo_path of $path holds $found resistors, the extracted netlist $resistors"
        }
    }
    return $figures
}

# extraction

# Each built role cell must have been drawn with the units of lib/params.tcl,
# because the wiring table names that sizing. A role's parameters carry its
# name with res and cap spelled out, and pp_ dropped. The mixer quads take
# the mixer's finger width, length and fingers.
proc check_built {folder cells params} {
    set stale {}
    foreach cell $cells {
        set layout [file join $folder $cell.mag]
        if {![file exists $layout]} {
            error "no layout $layout; run make roles"
        }
        if {![regexp -line {^string lepus_parameters (\S+) (.*)$} [read_text $layout] -> generator options]} {
            error "$layout records no lepus_parameters"
        }
        if {[regexp {^mixer_[iq]$} $cell]} {
            set wanted quad
            set expected [list -w [param $params mixer_finger_width] -l [param $params mixer_length] \
                -fingers [param $params mixer_fingers]]
        } elseif {[regexp {^(?:pp_)?(\w+)_res$} $cell -> role]} {
            set wanted resarray
            set prefix ${role}_resistor
            set expected [list -units [param $params ${prefix}_units] \
                -l [param $params ${prefix}_unit_l] -w [param $params ${prefix}_unit_w]]
            if {[dict exists $params ${prefix}_series]} {
                lappend expected -connect [expr {[dict get $params ${prefix}_series] ? "series" : "parallel"}]
            }
        } elseif {[regexp {^(?:pp_)?(\w+)_cap$} $cell -> role]} {
            set wanted caparray
            set prefix ${role}_capacitor
            set side [param $params ${prefix}_unit_side]
            set expected [list -units [param $params ${prefix}_units] -w $side -l $side]
        } else {
            error "$cell is no resistor, capacitor or mixer role"
        }
        if {$generator ne $wanted} {
            lappend stale "$cell was built by $generator, not $wanted"
            continue
        }
        foreach {option value} $expected {
            set built [expr {[dict exists $options $option] ? [dict get $options $option] : "none"}]
            if {$built ne $value && !([string is double -strict $built] && $built == $value)} {
                lappend stale "$cell was built with $option $built, lib/params.tcl gives $value"
            }
        }
    }
    if {[llength $stale]} {
        error "[join $stale \n]\nrun make roles"
    }
}

proc param {params key} {
    if {![dict exists $params $key]} {
        error "lib/params.tcl has no $key"
    }
    dict get $params $key
}

# Old netlists are deleted first, so that a cell that signoff fails to
# extract cannot pass on a stale file. The netlists go to folder and
# signoff's logs to logs, by default build/extracted and signoff's own.
proc extract_cells {cells {folder ""} {logs ""}} {
    variable base_config
    variable extracted_folder
    if {$folder eq ""} {
        set folder $extracted_folder
    }
    foreach cell $cells {
        file delete [file join $folder $cell.spice]
    }
    set options [list --to $folder]
    if {$logs ne ""} {
        lappend options --out $logs
    }
    if {[catch {exec signoff extract $base_config {*}$options {*}$cells 2>@1} output]} {
        error "signoff extract failed: $output"
    }
}


proc polyphase_cells {params} {
    set cells {}
    foreach kind {res cap} {
        for {set stage 1} {$stage <= [dict get $params stage_count]} {incr stage} {
            lappend cells pp_stage${stage}_$kind
        }
    }
    return $cells
}

# The coupling check on the extracted polyphase role cells in folder: fails
# with every coupling between two phase nets above its bound.
proc check_couplings {folder cells} {
    variable path_schematic
    variable params_file
    set params [read_params $params_file]
    set schematic [read_text $path_schematic]
    set netlists [parse_all [read_extracted $folder $cells]]
    set failures {}
    foreach cell $cells {
        lappend failures {*}[coupling_failures $cell [dict get $netlists $cell] \
            [instance_nets $schematic $cell] [branch_capacitance $cell $params]]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return [llength $cells]
}

# lo_path

# The study runs no pass without lo_path's.
proc check_path_layout {path} {
    if {![file exists $path]} {
        error "no layout $path; run make tile"
    }
}

# Every coupling of lo_path between two phase nets that no branch joins,
# above the fraction of the last stage's branch.
proc path_coupling_failures {couplings branch stages} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set across [branch_pairs $stages]
    set failures {}
    foreach coupling $couplings {
        lassign $coupling a b value
        if {[list $a $b] in $across} continue
        if {$value > $bound} {
            lappend failures "lo_path: $a to $b [fF $value 4] fF, above [fF $bound 4] fF ([format %g [expr {100 * $coupling_fraction}]] % of [fF $branch] fF)"
        }
    }
    return $failures
}

# tables

# The worst figures of each pass against its budget, or against the budget
# of the pass named by judged.
proc pass_table {worst_by_pass {judged ""}} {
    variable figure_names
    set rows [list {pass figure worst at budget verdict}]
    dict for {pass worst} $worst_by_pass {
        set step [expr {$judged eq "" ? $pass : $judged}]
        foreach name $figure_names {
            lassign [dict get $worst $name] value condition
            lappend rows [list $pass ac.$name $value $condition [budget_text $step $name] [budget_verdict $step $name $value]]
        }
    }
    markdown $rows
}

proc wiring_rows {table} {
    set rows [list {node "to vss (fF)" contributions}]
    dict for {node entry} $table {
        lassign $entry total contributions
        set parts [lmap contribution $contributions {
            lassign $contribution cell port value
            string cat "$cell $port " [fF $value]
        }]
        lappend rows [list $node [fF $total] [join $parts {, }]]
    }
    markdown $rows
}

proc branch_rows {branches} {
    set rows [list {stage "in parallel with a branch capacitor (fF)"}]
    set stage 0
    foreach value $branches {
        lappend rows [list [incr stage] [fF $value]]
    }
    markdown $rows
}

# a coupling {a b tile_a tile_b farads} as its two table cells
proc coupling_cells {coupling} {
    if {![llength $coupling]} {
        return {none -}
    }
    lassign $coupling a b tile_a tile_b value
    list "[net_text $a $tile_a] to [net_text $b $tile_b]" [fF $value]
}

# The largest couplings of each role cell that lands on a polyphase node,
# and the rows in more after them.
proc coupling_rows {netlists schematic params nodes more} {
    variable coupling_fraction
    set rows [list {cell "largest between phases" fF bound verdict "largest within a group" fF}]
    foreach cell [placed_cells $schematic [dict keys $netlists]] {
        set nets [instance_nets $schematic $cell]
        set touches 0
        foreach net $nets {
            if {$net in $nodes} {
                set touches 1
            }
        }
        if {!$touches} continue
        set netlist [dict get $netlists $cell]
        set found [couplings $netlist $nets]
        set row [list $cell]
        set phase [lindex [dict get $found phase] 0]
        lappend row {*}[coupling_cells $phase]
        set value [expr {[llength $phase] ? [lindex $phase 4] : 0}]
        if {[regexp {^pp_stage\d+_(res|cap)$} $cell]} {
            set bound [expr {$coupling_fraction * [branch_capacitance $cell $params]}]
            lappend row [fF $bound] [expr {$value > $bound ? "over" : "within"}]
        } else {
            lappend row - -
        }
        lappend row {*}[coupling_cells [lindex [dict get $found group] 0]]
        lappend rows $row
    }
    markdown [concat $rows $more]
}

# lo_path's largest coupling between phase nets that no branch joins, and
# its largest across a branch, as a row of the coupling table
proc path_coupling_row {couplings branch stages} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set across [branch_pairs $stages]
    set between {}
    set within {}
    foreach coupling $couplings {
        lassign $coupling a b
        if {[list $a $b] in $across} {
            if {![llength $within]} {
                set within $coupling
            }
        } elseif {![llength $between]} {
            set between $coupling
        }
    }
    set row [list lo_path]
    if {[llength $between]} {
        lassign $between a b value
        lappend row "$a to $b" [fF $value] [fF $bound] [expr {$value > $bound ? "over" : "within"}]
    } else {
        lappend row none - [fF $bound] within
    }
    if {[llength $within]} {
        lassign $within a b value
        lappend row "$a to $b" [fF $value]
    } else {
        lappend row - -
    }
    return $row
}

proc sizing_header {path params} {
    set lines [list \
        "Generated by tclsh benches/role_study.tcl -wiring $path; do not edit." \
        "Wiring capacitance in fF from each polyphase node of the tile to vss, summed" \
        "over the role cells of cells/lo_path.spice as extracted by signoff extract," \
        "built from lib/params.tcl with the polyphase stages below, and the wiring in" \
        "parallel with each stage's branch capacitor. Routes and the quads' gate" \
        "tracks are not included."]
    for {set stage 1} {$stage <= [dict get $params stage_count]} {incr stage} {
        set connect [expr {[dict get $params stage${stage}_resistor_series] ? "series" : "parallel"}]
        lappend lines [format "stage %d resistor %s %s units of l %s um, capacitor %s units of side %s um" $stage \
            [dict get $params stage${stage}_resistor_units] $connect [dict get $params stage${stage}_resistor_unit_l] \
            [dict get $params stage${stage}_capacitor_units] [dict get $params stage${stage}_capacitor_unit_side]]
    }
    return $lines
}

# nodes of lo_path

proc mim_capacitance {models parameters} {
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![finite_number [dict get $parameters $key]]} {
            error "a capacitor without $key"
        }
    }
    expr {[dict get $models mim_ca] * ([dict get $parameters w] + [dict get $models mim_dw]) \
        * ([dict get $parameters l] + [dict get $models mim_dw])}
}

# The capacitor role cells' extraction with resistance, from a
# configuration of the study's own in folder: netlists in folder/netlists.
proc extract_rc_cells {folder capacitors} {
    file mkdir $folder
    set config [file join $folder study.toml]
    write_text $config [tile_study_config $capacitors "build/spice/{cell}.spice" cells \
        {name ac deck benches/ac.sp post "tclsh benches/ac_figures.tcl"} rc]
    foreach cell $capacitors {
        file delete [file join $folder netlists $cell.spice]
    }
    if {[catch {exec signoff extract $config --to [file join $folder netlists] --out [file join $folder logs] {*}$capacitors 2>@1} output]} {
        error "signoff extract of the capacitor cells with resistance failed: $output"
    }
}

# the capacitor role cells that lo_path places
proc path_capacitors {cells} {
    variable path_schematic
    placed_cells [read_text $path_schematic] [lsearch -all -inline $cells *_cap]
}

# Magic's resistance network of lo_path from signoff's logs of its
# extraction, which hold the position of every piece.
proc positions_path {logs} {
    set path [file join $logs cells lo_path rc flat.res.ext]
    if {![file exists $path]} {
        error "no resistance network $path from the extraction of lo_path"
    }
    return $path
}

# The measured nodes of the extracted lo_path: a dict of its text and
# netlist, places, shares (net to {cells routes} ground capacitance in F),
# cell_ohms (net to the sum of the capacitor cells' port resistances),
# figures, spread (each capacitor cell's port resistances) and dw, the
# kit's MIM edge extension that scaling the coupling capacitors takes.
proc measure_nodes {path_text positions_text layout_text netlists rc_netlists schematic stages models} {
    variable frequency
    set netlist [path_netlist $path_text]
    set groups [sizing::node_groups $stages]
    set nets [concat {*}[dict values $groups]]
    set places [piece_places $netlist $nets [read_positions $positions_text] [placed_boxes $layout_text]]

    set cell_farads [dict create]
    dict for {net entry} [wiring_table $netlists $schematic $nets] {
        dict set cell_farads $net [lindex $entry 0]
    }
    set cell_ohms [dict create]
    set spread [dict create]
    dict for {cell rc} $rc_netlists {
        dict for {net entries} [cell_resistance $rc [instance_nets $schematic $cell] $stages $frequency [list mim_capacitance $models]] {
            foreach entry $entries {
                lassign $entry port ohms
                dict set cell_ohms $net [expr {([dict exists $cell_ohms $net] ? [dict get $cell_ohms $net] : 0.0) + $ohms}]
                dict lappend spread $cell [list $port $net $ohms]
            }
        }
    }
    set figures [node_figures $netlist $places $cell_farads $cell_ohms $stages]
    set shares [dict create]
    dict for {net values} $figures {
        dict set shares $net [list [dict get $values c_cells] [dict get $values c_routes]]
    }
    dict create text $path_text netlist $netlist places $places shares $shares cell_ohms $cell_ohms \
        figures $figures spread $spread dw [dict get $models mim_dw]
}

# The figures of a netlist scaled from a measured one: the capacitances
# and route resistances measured again, the cells' resistance scaled by its
# factor, since the role cells' own netlists are not scaled.
proc scaled_figures {measured netlist factors stages} {
    set cell_ohms [dict create]
    dict for {group nets} [sizing::node_groups $stages] {
        foreach net $nets {
            if {[dict exists $measured cell_ohms $net]} {
                dict set cell_ohms $net [expr {[dict get $measured cell_ohms $net] * [factor $factors [list $group cells r]]}]
            }
        }
    }
    set cell_farads [dict create]
    dict for {net values} [dict get $measured figures] {
        set group [net_group $net $stages]
        dict set cell_farads $net [expr {[dict get $values c_cells] * [factor $factors [list $group cells c]]}]
    }
    node_figures $netlist [dict get $measured places] $cell_farads $cell_ohms $stages
}

proc net_group {net stages} {
    dict for {group nets} [sizing::node_groups $stages] {
        if {$net in $nets} {
            return $group
        }
    }
    error "$net is no node"
}

# budget

# A group's figure of a budget entry, in fF or ohm.
proc entry_figure {group_figures key} {
    lassign $key group share kind
    set value [dict get $group_figures $group ${kind}_$share]
    expr {$kind eq "c" ? $value * 1e15 : $value}
}

# The cost of each budget entry, its excess over the budget times its
# sensitivity, as {rows sum}, each row {group share kind figure budget
# cost}. A figure within its budget costs nothing and earns nothing.
proc budget_costs {budget group_figures} {
    set rows {}
    set sum 0.0
    dict for {key entry} [dict get $budget entries] {
        lassign $entry value sensitivity
        if {![dict exists $group_figures [lindex $key 0]]} {
            error "no figures of group [lindex $key 0]"
        }
        set figure [entry_figure $group_figures $key]
        set cost [expr {max(0.0, $figure - $value) * $sensitivity}]
        set sum [expr {$sum + $cost}]
        lappend rows [list {*}$key $figure $value $cost]
    }
    list $rows $sum
}

proc budget_missed {budget sum} {
    expr {$sum > [dict get $budget reserve]}
}

# whether a budget row's figure is over its budget
proc entry_verdict {row} {
    lassign $row - - - figure value
    expr {$figure > $value ? "over" : "within"}
}

# node tables

proc node_rows {figures} {
    set rows [list {node "C cells (fF)" "C routes (fF)" "R cells (ohm)" "R routes (ohm)" "R between devices (ohm)"}]
    dict for {net values} $figures {
        lappend rows [list $net [fF [dict get $values c_cells] 1] [fF [dict get $values c_routes] 1] \
            [format %.2f [dict get $values r_cells]] [format %.2f [dict get $values r_routes]] [format %.2f [dict get $values r_between]]]
    }
    markdown $rows
}

proc budget_rows {budget group_figures} {
    lassign [budget_costs $budget $group_figures] costs sum
    set rows [list {group share kind "figure per net" budget verdict "sensitivity (dB per unit)" "cost (dB)"}]
    foreach row $costs {
        lassign $row group share kind figure value cost
        set unit [expr {$kind eq "c" ? "fF" : "ohm"}]
        set sensitivity [lindex [dict get $budget entries [list $group $share $kind]] 1]
        lappend rows [list $group $share $kind [format "%.2f %s" $figure $unit] [format "%.2f %s" $value $unit] \
            [entry_verdict $row] [format %.4f $sensitivity] [format %.3f $cost]]
    }
    lappend rows [list sum - - - - - - [format %.3f $sum]]
    set verdict [expr {[budget_missed $budget $sum] ? "missed" : "met"}]
    string cat [markdown $rows] "\n\nsum of the costs [format %.3f $sum] dB against a reserve of [dict get $budget reserve] dB: $verdict\n"
}

proc spread_rows {spread} {
    set rows [list {cell port node "R (ohm)"}]
    dict for {cell entries} $spread {
        foreach entry $entries {
            lassign $entry port net ohms
            lappend rows [list $cell $port $net [format %.2f $ohms]]
        }
    }
    markdown $rows
}

# The sizing script's form of the node figures: each net's ground
# capacitance, the cells' and the routes' added, and its routes'
# resistance, which the closed form puts in series with the node.
proc nodes_text {figures header} {
    set lines [lmap line $header {string cat "# " $line}]
    dict for {net values} $figures {
        lappend lines [format "node_%s_c_ff %.2f" $net [expr {1e15 * ([dict get $values c_cells] + [dict get $values c_routes])}]]
        lappend lines [format "node_%s_r_ohm %.3f" $net [dict get $values r_routes]]
    }
    return [join $lines \n]\n
}

# inputs of the node measurement

proc read_budget_file {stages} {
    variable budget_file
    sizing::read_budget_file $budget_file $stages
}

# The extractions that the nodes need: the role cells with capacitance
# only, lo_path with its logs, and the capacitor cells with resistance.
# With reuse, the study's last ones, which must be newer than every layout.
proc node_extractions {cells reuse} {
    variable extracted_folder
    variable logs_folder
    variable rc_folder
    set capacitors [path_capacitors $cells]
    if {!$reuse} {
        extract_cells [list {*}$cells lo_path] $extracted_folder $logs_folder
        extract_rc_cells $rc_folder $capacitors
        return
    }
    set newest 0
    foreach cell [list {*}$cells lo_path] {
        set layout [file join build mag $cell.mag]
        if {![file exists $layout]} {
            error "no layout $layout"
        }
        set newest [expr {max($newest, [file mtime $layout])}]
    }
    set needed [list [positions_path $logs_folder]]
    foreach cell [list {*}$cells lo_path] {
        lappend needed [file join $extracted_folder $cell.spice]
    }
    foreach cell $capacitors {
        lappend needed [file join $rc_folder netlists $cell.spice]
    }
    foreach path $needed {
        if {![file exists $path]} {
            error "no $path to reuse; run the study without -reuse"
        }
        if {[file mtime $path] < $newest} {
            error "$path is older than the layouts; run the study without -reuse"
        }
    }
}

# The measured nodes from the study's extractions, with the role cells'
# netlists of capacitance only as parsed by the caller, or read here.
proc measured_nodes {cells stages {netlists {}}} {
    variable extracted_folder
    variable logs_folder
    variable rc_folder
    variable path_schematic
    variable path_layout
    if {![dict size $netlists]} {
        set netlists [parse_all [read_extracted $extracted_folder $cells]]
    }
    set capacitors [path_capacitors $cells]
    set rc_netlists [parse_all [read_extracted [file join $rc_folder netlists] $capacitors] 1]
    measure_nodes [path_text $extracted_folder] [read_text [positions_path $logs_folder]] [read_text $path_layout] \
        $netlists $rc_netlists [read_text $path_schematic] $stages [sizing::kit_models [kit_path]]
}

proc stage_count {} {
    variable params_file
    dict get [read_params $params_file] stage_count
}

proc kit_path {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) sky130A
}

# The parameters, the budget and the role cells of a study, after the
# checks of the built cells and the extractions, fresh or reused.
proc prepare_study {reuse} {
    variable base_config
    variable params_file
    variable path_layout
    set params [read_params $params_file]
    set budget [read_budget_file [dict get $params stage_count]]
    set cells [config_cells $base_config]
    check_built build/mag $cells $params
    check_path_layout $path_layout
    node_extractions $cells $reuse
    list $params $budget $cells
}

# scaled runs

# One scaled run of the extracted lo_path: the netlist with its parasitics
# scaled by the -scale arguments, the ac bench at one condition or all,
# and the node table against the budget.
proc scaled_run {specs name condition reuse} {
    variable scaled_folder
    set stages [stage_count]
    set factors [parse_scales $specs $stages]
    lassign [prepare_study $reuse] params budget cells
    set measured [measured_nodes $cells $stages]

    set text [scale_netlist [dict get $measured text] $factors [dict get $measured places] \
        [dict get $measured shares] $stages [dict get $measured dw]]
    set netlist [path_netlist $text]
    set figures [scaled_figures $measured $netlist $factors $stages]
    set config [write_variant $scaled_folder $name $cells [dict create lo_path $text] lo_path]
    set resistors [llength [dict get $netlist resistors]]
    if {[llength $condition]} {
        lassign $condition corner temperature
        set options [list --corner $corner --at temp=$temperature --samples 0]
        set count 1
    } else {
        set options {--samples 0}
        set count ""
    }
    set worst [pass_worst [simulate $config runs $options [list count_figures $resistors $count] $name]]
    set report "run $name: [join [lmap spec $specs {string cat -scale " " $spec}]]\n\n"
    append report [pass_table [dict create $name $worst] lo_path] "\n\n"
    append report [node_rows $figures] "\n\n"
    append report [budget_rows $budget [group_figures $figures $stages]]
    write_text [file join $scaled_folder $name table.md] $report
    puts -nonewline $report
}

proc usage {} {
    error "usage: tclsh benches/role_study.tcl ?-wiring PATH? ?-jobs N? ?-reuse?\n       tclsh benches/role_study.tcl -scale GROUP\[.SHARE\]:KIND:FACTOR ... ?-name NAME? ?-corner CORNER -temp T? ?-jobs N? ?-reuse?"
}

proc main {arguments} {
    variable study_folder
    variable path_schematic
    variable extracted_folder
    variable passes
    variable nodes_file
    variable jobs

    set wiring_path ""
    set specs {}
    set name scaled
    set corner ""
    set temperature ""
    set reuse 0
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        if {$option eq "-reuse"} {
            set reuse 1
            continue
        }
        set value [lindex $arguments [incr index]]
        if {$value eq ""} {
            usage
        }
        switch -- $option {
            -wiring {set wiring_path $value}
            -scale {lappend specs $value}
            -name {set name $value}
            -corner {set corner $value}
            -temp {set temperature $value}
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    usage
                }
                set jobs $value
            }
            default {usage}
        }
    }
    if {($corner eq "") != ($temperature eq "") || (![llength $specs] && ($corner ne "" || $name ne "scaled"))
            || ([llength $specs] && $wiring_path ne "") || ![regexp {^[\w.-]+$} $name]} {
        usage
    }
    if {[llength $specs]} {
        scaled_run $specs $name [expr {$corner eq "" ? {} : [list $corner $temperature]}] $reuse
        return
    }

    lassign [prepare_study $reuse] params budget cells
    set stages [dict get $params stage_count]
    set texts [read_extracted $extracted_folder $cells]
    set netlists [parse_all $texts]
    set schematic [read_text $path_schematic]

    # lo_path's nodes and couplings
    set measured [measured_nodes $cells $stages $netlists]
    set figures [dict get $measured figures]
    set nodes [sizing::polyphase_nodes $stages]
    set phase_pairs [path_couplings [dict get $measured netlist] $nodes]
    set last_branch [stage_branch $params $stages]
    set failures [path_coupling_failures $phase_pairs $last_branch $stages]
    write_text $nodes_file [nodes_text $figures [list \
        "Written by tclsh benches/role_study.tcl from the extracted lo_path; read by" \
        "tclsh lib/sizing.tcl -report $nodes_file."]]

    # three passes on the role cells and two on lo_path
    set worst_by_pass [dict create]
    foreach pass $passes {
        dict set worst_by_pass $pass [pass_worst [run_pass $study_folder $pass $cells $texts]]
    }
    dict for {pass figures_by_pass} [run_path_pass $study_folder $extracted_folder $cells] {
        dict set worst_by_pass $pass [pass_worst $figures_by_pass]
    }

    # wiring, couplings and nodes
    set wiring [wiring_table $netlists $schematic $nodes]
    set branches [branch_wiring $netlists $schematic $stages]
    set couplings [coupling_rows $netlists $schematic $params $nodes [list [path_coupling_row $phase_pairs $last_branch $stages]]]
    set group_figures [group_figures $figures $stages]
    set text "[pass_table $worst_by_pass]\n\n[wiring_rows $wiring]\n\n[branch_rows $branches]\n\n$couplings\n\n"
    append text "[node_rows $figures]\n\n[spread_rows [dict get $measured spread]]\n\n[budget_rows $budget $group_figures]"
    write_text $study_folder/table.md $text
    puts -nonewline $text
    if {$wiring_path ne ""} {
        write_text $wiring_path [wiring_text $wiring $branches [sizing_header $wiring_path $params]]
        puts "\nwiring table written to $wiring_path"
    }
    set problems {}
    if {[llength $failures]} {
        lappend problems "couplings between phase nets above the bound:\n[join $failures \n]"
    }
    lassign [budget_costs $budget $group_figures] rows sum
    if {[budget_missed $budget $sum]} {
        lappend problems [format "the nodes' costs add to %.3f dB, above the reserve of %s dB" $sum [dict get $budget reserve]]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} problem]} {
        puts stderr "role_study: $problem"
        exit 1
    }
}
