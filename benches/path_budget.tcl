namespace eval role_study {
    source [file join [file dirname [file normalize [info script]]] role_study.tcl]
}

namespace eval path_budget {
    variable budget_path lib/path_budget.txt
    variable folder build/study/roles/budget
    variable target_db -13.7
    variable reserve_db 0.3
    variable step 1.2
    variable worst_condition {ff_slow_passives 125}
    variable parallel 8

    # The point of the plan's table (review R24) with the routes of s3 and
    # the gates halved again, which reads -13.7 dB or better at the worst
    # condition. The coupling capacitors of 15 pF carry half as much bottom
    # plate again on lo, and 64 fF more on each line.
    variable point {
        all.routes:c:0.3 all.routes:r:0.3 s3.routes:c:0.5 gates.routes:c:0.5
        lo.cells:r:0.5 lines.cells:r:0.5 s1.cells:r:0.5 s2.cells:r:0.5
        s3.cells:c:0.7 gates.cells:c:0.7
        coupling:value:1.5 lo.cells:c:1.5 lines.cells:c:1.16
    }
}

# The extracted lo_path of the node measurement scaled by specs.
proc path_budget::scaled_text {measured specs} {
    set stages [role_study::stage_count]
    role_study::scale_netlist [dict get $measured text] [role_study::parse_scales $specs $stages] \
        [dict get $measured places] [dict get $measured shares] $stages [dict get $measured dw]
}

# One scaled netlist's variant and its signoff sim started in the
# background, as {name channel resistors count}.
proc path_budget::start {measured specs name condition jobs} {
    variable folder
    set text [scaled_text $measured $specs]
    set cells [role_study::config_cells $role_study::base_config]
    set config [role_study::write_variant $folder $name $cells [dict create lo_path $text] lo_path]
    set options {--samples 0}
    set count ""
    if {[llength $condition]} {
        lassign $condition corner temperature
        lappend options --corner $corner --at temp=$temperature
        set count 1
    }
    set runs [file join $folder $name runs]
    set channel [open |[list signoff sim $config ac {*}$options -j $jobs --out $runs 2>@1]]
    list $name $channel [llength [dict get [role_study::path_netlist $text] resistors]] $count
}

# The worst gain of each started run, as a dict from name to
# {gain condition}.
proc path_budget::finish {started} {
    set result [dict create]
    foreach entry $started {
        lassign $entry name channel resistors count
        set output [read $channel]
        catch {close $channel}
        role_study::write_text [file join $path_budget::folder $name runs.out] $output
        if {[catch {role_study::path_figures $resistors $output $count} figures]} {
            error "run $name: $figures"
        }
        dict set result $name [dict get [role_study::pass_worst $figures] gain_db]
    }
    return $result
}

# runs in batches of parallel
proc path_budget::run_all {measured runs} {
    variable parallel
    set result [dict create]
    for {set first 0} {$first < [llength $runs]} {incr first $parallel} {
        set started {}
        foreach run [lrange $runs $first [expr {$first + $parallel - 1}]] {
            lassign $run name specs condition
            lappend started [start $measured $specs $name $condition 1]
        }
        set result [dict merge $result [finish $started]]
    }
    return $result
}

proc path_budget::scaled_groups {measured specs} {
    set stages [role_study::stage_count]
    set netlist [role_study::path_netlist [scaled_text $measured $specs]]
    set factors [role_study::parse_scales $specs $stages]
    role_study::group_figures [role_study::scaled_figures $measured $netlist $factors $stages] $stages
}

# The gain lost per unit of an entry whose figure grew by step, from the
# worst gain before (base) and after (gain). An entry without a figure has
# nothing to grow and fails.
proc path_budget::sensitivity {base gain step figure entry} {
    if {$figure <= 0} {
        error "the point gives $entry no figure to grow"
    }
    expr {($base - $gain) / (($step - 1) * $figure)}
}

proc path_budget::command {specs condition} {
    set words [list tclsh benches/role_study.tcl]
    foreach spec $specs {
        lappend words -scale $spec
    }
    if {[llength $condition]} {
        lappend words -corner [lindex $condition 0] -temp [lindex $condition 1]
    }
    join $words
}

proc path_budget::main {arguments} {
    variable point
    variable step
    variable worst_condition
    variable target_db
    variable reserve_db
    variable budget_path
    set reuse [expr {$arguments eq "-reuse"}]
    if {!$reuse && [llength $arguments]} {
        error "usage: tclsh benches/path_budget.tcl ?-reuse?"
    }
    set stages [role_study::stage_count]
    set cells [role_study::config_cells $role_study::base_config]
    role_study::node_extractions $cells $reuse
    set measured [role_study::measured_nodes $cells $stages]
    set groups [scaled_groups $measured $point]

    # the point at every condition, then each entry moved by step at the worst
    set gains [finish [list [start $measured $point point {} 8]]]
    set runs [list [list point_worst $point $worst_condition]]
    foreach key [role_study::sizing::budget_keys $stages] {
        lassign $key group share kind
        lappend runs [list $group.$share.$kind [concat $point $group.$share:$kind:$step] $worst_condition]
    }
    set gains [dict merge $gains [run_all $measured $runs]]
    lassign [dict get $gains point] point_gain point_condition
    if {$point_gain < $target_db} {
        error [format "the point reads %.2f dB at %s, below %.2f dB" $point_gain $point_condition $target_db]
    }
    set base [lindex [dict get $gains point_worst] 0]

    set lines [list \
        "# Generated by tclsh benches/path_budget.tcl; do not edit." \
        "# Per-node budget of the extracted lo_path: the greatest net of each group, its ground" \
        "# capacitance in fF and its series resistance in ohm as the role study measures them," \
        "# at the point that this command runs:" \
        "#   tclsh benches/role_study.tcl"]
    foreach spec $point {
        lappend lines "#     -scale $spec"
    }
    lappend lines \
        [format "# It read %.2f dB at %s, its worst condition. A sensitivity is the gain" $point_gain $point_condition] \
        [format "# lost per fF or per ohm when the entry's share grows by a factor of %g at" $step] \
        [format "# ff_slow_passives and 125 C (%.4f dB there), each run the point's command with" $base] \
        [format "# -scale GROUP.SHARE:KIND:%g added and -corner ff_slow_passives -temp 125." $step] \
        "" "reserve $reserve_db"
    set notes {}
    foreach key [role_study::sizing::budget_keys $stages] {
        lassign $key group share kind
        set figure [role_study::entry_figure $groups $key]
        set gain [lindex [dict get $gains $group.$share.$kind] 0]
        set sensitivity [sensitivity $base $gain $step $figure "$group $share $kind"]
        if {$sensitivity < 0} {
            lappend notes [format "# %s %s %s gained %.4f dB when it grew; its sensitivity is set to 0." \
                $group $share $kind [expr {$gain - $base}]]
            set sensitivity 0.0
        }
        lappend lines [format "budget %-5s %-6s %s %8.2f %.6f" $group $share $kind $figure $sensitivity]
    }
    if {[llength $notes]} {
        set lines [linsert $lines [lsearch -exact $lines ""] {*}$notes]
    }
    role_study::write_text $budget_path [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {path_budget::main $argv} problem]} {
        puts stderr "path_budget: $problem"
        exit 1
    }
}
