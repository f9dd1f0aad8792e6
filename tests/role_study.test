package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]

namespace eval role_study {
    source [file join $::root benches role_study.tcl]
}

# A case output with its runs in a folder of the test's own. Each
# condition's post.log holds the figures of its line, or is the case log
# that logs names for it.
proc role_pass_case {output {logs {}}} {
    role_study::pass_figures [role_pass_runs $output $logs]
}

proc role_pass_runs {output logs} {
    set runs [file join [tcltest::temporaryDirectory] role_runs]
    file delete -force $runs
    set text [read_text [file join $::cases $output]]
    foreach {whole corner temp rest} [regexp -all -inline -line {^ac (\S+) temp=(\S+): (.*)$} $text] {
        set folder [file join $runs ac ${corner}_temp_$temp]
        file mkdir $folder
        set condition "$corner temp=$temp"
        if {[dict exists $logs $condition]} {
            file copy [file join $::cases [dict get $logs $condition]] [file join $folder post.log]
            continue
        }
        set lines [lmap {whole name value} [regexp -all -inline {(\w+)=([^,\s]+)} $rest] {
            string cat "$name = $value"
        }]
        write_text [file join $folder post.log] [join $lines \n]\n
    }
    string map [list RUNS $runs] $text
}

# A case output of a run with samples, each sample's post.log written from
# its line "CORNER temp=T sample N: name=value, ..." in the case log, read
# for three samples in each of two groups.
proc role_samples_case {output log} {
    set runs [file join [tcltest::temporaryDirectory] role_runs]
    file delete -force $runs
    foreach {whole corner temp sample rest} [regexp -all -inline -line {^(\S+) temp=(\S+) sample (\d+): (.*)$} \
            [read_text [file join $::cases $log]]] {
        set lines [lmap {whole name value} [regexp -all -inline {(\w+)=([^,\s]+)} $rest] {
            string cat "$name = $value"
        }]
        write_text [file join $runs ac ${corner}_temp_${temp}_sample_$sample post.log] [join $lines \n]\n
    }
    role_study::sample_figures 3 2 [string map [list RUNS $runs] [read_text [file join $::cases $output]]]
}

# the couplings of a flat lo_path case between four phase nets
proc role_path_case {name} {
    set netlist [role_study::path_netlist [read_text [file join $::cases $name]]]
    role_study::path_couplings $netlist {line_p line_n s1_ip s1_qp}
}

proc role_path_largest {name} {
    lassign [lindex [role_path_case $name] 0] a b value
    list $a $b [role_study::fF $value 4]
}

proc role_case_netlist {name} {
    role_study::parse_netlist [read_text [file join $::cases $name]]
}

# the two-branch case cell with both ends of each branch on tile nets, at a
# branch capacitance of 100 fF
proc role_case_check {name} {
    role_study::coupling_failures two_branch [role_case_netlist $name] {line_p s1_ip line_p s1_qp vss} 100e-15
}

proc role_case_wiring {} {
    set netlists [dict create two_res [role_case_netlist role_wiring_res.spice] two_cap [role_case_netlist role_wiring_cap.spice]]
    set table [role_study::wiring_table $netlists [read_text [file join $::cases role_wiring_path.spice]] \
        {line_p line_n s1_ip s1_qp}]
    set result {}
    dict for {node entry} $table {
        lappend result $node [role_study::fF [lindex $entry 0]]
    }
    return $result
}

# The worst of each row that signoff prints, as {row value condition}.
proc signoff_worst_rows {output} {
    set rows {}
    foreach {whole row value condition} [regexp -all -inline -line \
            {^row (\w+), (?:met|missed) on the schematic: (\S+) .* at (\S+ temp=\S+);} $output] {
        lappend rows [list $row $value $condition]
    }
    return $rows
}

test role_study-worst-1 {the greatest value is picked, listed first or last} {
    list [role_study::greatest {{tt temp=27} -50.2734 {ff temp=125} -32.1626}] \
        [role_study::greatest {{ff temp=125} -32.1626 {tt temp=27} -50.2734}]
} {{-32.1626 {ff temp=125}} {-32.1626 {ff temp=125}}}

test role_study-worst-2 {the least value is picked, listed first or last} {
    list [role_study::least {{tt temp=125} -15.2770 {ss temp=-40} -14.9660}] \
        [role_study::least {{ss temp=-40} -14.9660 {tt temp=125} -15.2770}]
} {{-15.2770 {tt temp=125}} {-15.2770 {tt temp=125}}}

test role_study-worst-3 {a value at the budget is met and one past it missed} {
    list [role_study::budget_verdict extracted image_ratio_dbc -45] [role_study::budget_verdict extracted image_ratio_dbc -44.9999] \
        [role_study::budget_verdict extracted gain_db -13] [role_study::budget_verdict extracted gain_db -13.0001] \
        [role_study::budget_verdict extracted amplitude_imbalance_db 5]
} {met missed met missed -}

test role_study-worst-4 {both lo_path passes take the budget of the extracted lo_path} {
    lmap pass {lo_path lo_path_mismatch} {
        list [role_study::budget_verdict $pass image_ratio_dbc -40] [role_study::budget_verdict $pass image_ratio_dbc -39.9999] \
            [role_study::budget_verdict $pass phase_error_deg 1.5] [role_study::budget_verdict $pass phase_error_deg 1.5001] \
            [role_study::budget_verdict $pass gain_db -14] [role_study::budget_verdict $pass gain_db -14.0001] \
            [role_study::budget_text $pass amplitude_imbalance_db]
    }
} {{met missed met missed met missed none} {met missed met missed met missed none}}

test role_study-pass-1 {the worst of each figure over a pass's conditions} {
    role_study::pass_worst [role_pass_case role_study_pass.out]
} {image_ratio_dbc {-50.273 {ff_slow_passives temp=125}} phase_error_deg {0.3501 {ff_slow_passives temp=125}} amplitude_imbalance_db {0.0041 {ff_slow_passives temp=125}} gain_db {-9.0541 {ss_fast_passives temp=-40}}}

test role_study-pass-2 {a line that signoff cut is completed from the post log} {
    dict get [role_pass_case role_study_cut.out {{ff_slow_passives temp=125} role_study_cut_post.log}] {ff_slow_passives temp=125}
} {image_ratio_dbc -50.2734 phase_error_deg 0.3501 amplitude_imbalance_db 0.0041 gain_db -8.8216}

test role_study-pass-3 {a condition whose run gave no figures fails} -body {
    role_pass_case role_study_failed.out
} -returnCodes error -match glob -result {no figures at ss temp=125: the post of bench ac exited with 1: *}

test role_study-pass-4 {a condition without one of the four figures fails} -body {
    role_pass_case role_study_no_gain.out
} -returnCodes error -result {ss temp=-40: no figure ac.gain_db}

test role_study-pass-5 {a missing condition fails} -body {
    role_pass_case role_study_short.out
} -returnCodes error -result {14 conditions, not 15}

test role_study-pass-6 {a garbled value on signoff's line fails} -body {
    role_pass_case role_study_garbled.out
} -returnCodes error -result {garbled value "nan" of ac.gain_db at tt temp=125}

test role_study-pass-7 {a garbled figure line in the post log fails} -body {
    role_pass_case role_study_pass.out {{ff_slow_passives temp=125} role_study_garbled_post.log}
} -returnCodes error -result {ff_slow_passives temp=125: garbled value "0.35O1" of ac.phase_error_deg}

test role_study-samples-1 {the worst of each figure over the samples, the worst sample first or last} {
    list [role_study::pass_worst [role_samples_case role_samples.out role_samples_first.log]] \
        [role_study::pass_worst [role_samples_case role_samples.out role_samples_last.log]]
} {{image_ratio_dbc {-47.3406 {tt temp=-40 sample 1}} phase_error_deg {0.4914 {tt temp=-40 sample 1}} amplitude_imbalance_db {0.0198 {tt temp=125 sample 2}} gain_db {-12.8870 {tt temp=125 sample 1}}} {image_ratio_dbc {-47.3406 {tt temp=-40 sample 3}} phase_error_deg {0.4914 {tt temp=-40 sample 3}} amplitude_imbalance_db {0.0198 {tt temp=125 sample 2}} gain_db {-12.8870 {tt temp=125 sample 3}}}}

test role_study-samples-2 {a missing sample fails} -body {
    role_samples_case role_samples.out role_samples_missing.log
} -returnCodes error -result {2 sample runs at tt temp=125, not 3}

test role_study-samples-3 {a missing mismatch line fails} -body {
    role_samples_case role_samples_short.out role_samples_first.log
} -returnCodes error -result {1 mismatch groups, not 2}

test role_study-samples-4 {a garbled figure in a sample's log fails} -body {
    role_samples_case role_samples.out role_samples_garbled.log
} -returnCodes error -result {tt temp=125 sample 2: garbled value "0.12Z6" of ac.phase_error_deg}

test role_study-samples-5 {a garbled range on signoff's mismatch line fails} -body {
    role_samples_case role_samples_garbled.out role_samples_first.log
} -returnCodes error -result {garbled value "-12.734..nan" of ac.gain_db at tt temp=-40 mismatch}

test role_study-samples-6 {a range on signoff's line that the logs do not give fails} -body {
    role_samples_case role_samples.out role_samples_off.log
} -returnCodes error -result {at tt temp=-40 mismatch ac.gain_db runs from -12.734 to -12.701 in signoff's line but from -12.7340 to -12.6810 in the logs}

test role_study-extract-1 {a missing extracted netlist fails} -body {
    set folder [file join [tcltest::temporaryDirectory] role_extracted]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases role_wiring_res.spice] [file join $folder pp_stage1_res.spice]
    role_study::read_extracted $folder {pp_stage1_res pp_stage2_res}
} -returnCodes error -match glob -result {no extracted netlist */role_extracted/pp_stage2_res.spice}

# Both cases take lib/params.tcl's own values and change one, so that they
# hold at any sizing.
test role_study-extract-2 {a role cell built with other units than lib/params.tcl fails} -body {
    set folder [file join [tcltest::temporaryDirectory] role_mag]
    file delete -force $folder
    file mkdir $folder
    set params [read_params [file join $::root lib params.tcl]]
    set connect [expr {[dict get $params stage4_resistor_series] ? "series" : "parallel"}]
    set length [format %.3f [expr {[dict get $params stage4_resistor_unit_l] + 3.125}]]
    write_text [file join $folder pp_stage4_res.mag] "magic\n<< properties >>\nstring lepus_parameters resarray -groups {A B C D} -units [dict get $params stage4_resistor_units] -order cc -connect $connect -w [dict get $params stage4_resistor_unit_w] -l $length -dummies 1 -ring 1 -kit sky130A\n<< end >>\n"
    list [catch {role_study::check_built $folder pp_stage4_res $params} problem] \
        [expr {$problem eq "pp_stage4_res was built with -l $length, lib/params.tcl gives [dict get $params stage4_resistor_unit_l]\nrun make roles"}]
} -result {1 1}

test role_study-extract-3 {a capacitor role cell built with other units than lib/params.tcl fails} -body {
    set folder [file join [tcltest::temporaryDirectory] role_mag]
    file delete -force $folder
    file mkdir $folder
    set params [read_params [file join $::root lib params.tcl]]
    set side [dict get $params coupling_capacitor_unit_side]
    set units [expr {[dict get $params coupling_capacitor_units] + 2}]
    write_text [file join $folder coupling_cap.mag] "magic\n<< properties >>\nstring lepus_parameters caparray -groups {P N} -units $units -order cc -w $side -l $side -rows {} -dummies 0 -ring 1 -kit sky130A\n<< end >>\n"
    list [catch {role_study::check_built $folder coupling_cap $params} problem] \
        [expr {$problem eq "coupling_cap was built with -units $units, lib/params.tcl gives [dict get $params coupling_capacitor_units]\nrun make roles"}]
} -result {1 1}

test role_study-extract-4 {the ground pass keeps the devices and the wiring to B only} {
    set netlist [role_study::parse_netlist [role_study::ground_only [read_text [file join $::cases role_coupling_past.spice]]]]
    list [llength [dict get $netlist devices]] [dict get $netlist capacitors]
} {4 {{B N_A 5e-15}}}

test role_study-extract-5 {a mixer quad built with other fingers than lib/params.tcl fails} -body {
    set folder [file join [tcltest::temporaryDirectory] role_mag]
    file delete -force $folder
    file mkdir $folder
    set params [read_params [file join $::root lib params.tcl]]
    set fingers [expr {[dict get $params mixer_fingers] + 2}]
    write_text [file join $folder mixer_q.mag] "magic\n<< properties >>\nstring lepus_parameters quad -device nfet_01v8_lvt -w [dict get $params mixer_finger_width] -l [dict get $params mixer_length] -fingers $fingers -dummies 1 -ring 1 -kit sky130A\n<< end >>\n"
    list [catch {role_study::check_built $folder mixer_q $params} problem] \
        [expr {$problem eq "mixer_q was built with -fingers $fingers, lib/params.tcl gives [dict get $params mixer_fingers]\nrun make roles"}]
} -result {1 1}

test role_study-coupling-1 {couplings are sorted into phase pairs and group pairs, parallel ones added, one tile net left out} {
    set found [role_study::couplings [role_case_netlist role_coupling_past.spice] {line_p s1_ip line_p s1_qp vss}]
    list [lmap entry [dict get $found phase] {lreplace $entry 4 4 [role_study::fF [lindex $entry 4] 4]}] \
        [lmap entry [dict get $found group] {lreplace $entry 4 4 [role_study::fF [lindex $entry 4] 4]}]
} {{{N_A N_B s1_ip s1_qp 1.0001} {B_1 N_A {} s1_ip 0.9000}} {{N_A P_A s1_ip line_p 5.0000}}}

test role_study-coupling-2 {a phase coupling just past 1 % of the branch fails} {
    role_case_check role_coupling_past.spice
} {{two_branch: N_A (s1_ip) to N_B (s1_qp) 1.0001 fF, above 1.0000 fF (1 % of 100.000 fF)}}

test role_study-coupling-3 {a phase coupling just inside 1 % of the branch passes} {
    role_case_check role_coupling_within.spice
} {}

test role_study-coupling-4 {a garbled capacitor line fails} -body {
    role_case_check role_coupling_garbled.spice
} -returnCodes error -result {unparsed capacitor on line 10: Cw3 N_A N_B 6e-16f}

test role_study-coupling-5 {a wiring net that reaches no port fails, because a coupling through it would go unseen} -body {
    role_case_check role_coupling_floating.spice
} -returnCodes error -result {net F_1 of two_branch reaches no port through devices}

test role_study-path-1 {a phase coupling of lo_path just past 1 % of the branch fails} {
    role_study::path_coupling_failures [role_path_case role_path_past.spice] 100e-15 4
} {{lo_path: s1_ip to s1_qp 1.0001 fF, above 1.0000 fF (1 % of 100.000 fF)}}

test role_study-path-2 {a phase coupling of lo_path just inside 1 % of the branch passes} {
    role_study::path_coupling_failures [role_path_case role_path_within.spice] 100e-15 4
} {}

test role_study-path-10 {couplings across a branch are left to the branch, whatever their size} {
    role_study::path_coupling_failures [role_path_case role_path_branch.spice] 100e-15 4
} {}

test role_study-path-11 {each stage's resistors join input m to output m and its capacitors output m to input m + 1} {
    role_study::branch_pairs 2
} {{gate_in s1_in} {gate_in s1_qn} {gate_ip s1_ip} {gate_ip s1_qp} {gate_qn s1_ip} {gate_qn s1_qn} {gate_qp s1_in} {gate_qp s1_qp} {line_n s1_in} {line_n s1_qn} {line_n s1_qp} {line_p s1_ip} {line_p s1_qn} {line_p s1_qp}}

test role_study-path-3 {unequal couplings give the same largest pair whichever is listed first} {
    list [role_path_largest role_path_largest_first.spice] [role_path_largest role_path_largest_last.spice]
} {{s1_ip s1_qp 0.7000} {s1_ip s1_qp 0.7000}}

test role_study-path-4 {pieces NET__* are folded into their nets before the couplings are added} {
    list [lmap coupling [role_path_case role_path_pieces.spice] {
        lassign $coupling a b value
        list $a $b [role_study::fF $value 4]
    }] [role_study::path_coupling_failures [role_path_case role_path_pieces.spice] 100e-15 4]
} {{{s1_ip s1_qp 1.1000} {line_n line_p 0.2000}} {{lo_path: s1_ip to s1_qp 1.1000 fF, above 1.0000 fF (1 % of 100.000 fF)}}}

test role_study-path-5 {a garbled resistor line fails} -body {
    role_path_case role_path_garbled.spice
} -returnCodes error -result {lo_path: unparsed resistor on line 8: Rw1 line_n line_n__n1 2,5}

test role_study-path-6 {a phase net without a capacitor fails, because its couplings would go unseen} -body {
    role_study::path_couplings [role_study::path_netlist [read_text [file join $::cases role_path_past.spice]]] {line_p s1_ip s1_in}
} -returnCodes error -result {no capacitor on phase net s1_in of lo_path}

test role_study-path-7 {the lo_path pass without an extracted netlist fails} -body {
    set folder [file join [tcltest::temporaryDirectory] role_extracted]
    file delete -force $folder
    file mkdir $folder
    role_study::run_path_pass [project_relative [file join $::scratch role_study]] $folder [config_cells signoff/lo_tile.toml]
} -returnCodes error -match glob -result {no extracted netlist */role_extracted/lo_path.spice}

test role_study-path-8 {the study stops without lo_path's layout} -body {
    role_study::check_path_layout [file join [tcltest::temporaryDirectory] lo_path.mag]
} -returnCodes error -match glob -result {no layout */lo_path.mag; run make tile}

# A run on the schematic lo_path gives figures too, as when a configuration
# names the extracted netlist only in lo_path's [[cell]].
test role_study-path-9 {a lo_path run whose netlist lacks the extracted resistors fails} -body {
    set text [role_pass_runs role_study_pass.out {}]
    foreach folder [glob [file join [tcltest::temporaryDirectory] role_runs ac *]] {
        write_text [file join $folder cells.spice] "* lo_tile\n[read_text [file join $::root cells lo_path.spice]]"
    }
    role_study::path_figures 2 $text
} -returnCodes error -match glob -result {the lo_path of */cells.spice holds 0 resistors, the extracted netlist 2}

test role_study-wiring-1 {the wiring to vss of each node is summed over the cells' ports} {
    role_case_wiring
} {line_p 41.500 line_n 23.000 s1_ip 12.750 s1_qp 31.000}

test role_study-wiring-2 {the sizing input's form of the wiring table} {
    set table [dict create line_p {41.5e-15 {}} s1_ip {12.75e-15 {}}]
    role_study::wiring_text $table {3.25e-15} {{made by a test}}
} "# made by a test\nwiring_line_p_ff 41.5\nwiring_s1_ip_ff 12.8\nbranch_stage1_ff 3.2\n"

test role_study-wiring-3 {the committed wiring file names the stages of the committed parameters} {
    set comments {}
    foreach line [split [read_text [file join $::root lib sizing_wiring.txt]] \n] {
        if {[string match "# *" $line]} {
            lappend comments [string range $line 2 end]
        }
    }
    expr {$comments eq [role_study::sizing_header lib/sizing_wiring.txt [read_params [file join $::root lib params.tcl]]]}
} 1

# Group A couples its plates by 6 fF, group B by 2 fF and 1 fF, and the
# 0.5 fF between the groups is no branch wiring, so the mean is 4.5 fF.
test role_study-branch-1 {the branch wiring is the mean over the groups of the couplings between a group's own nets} {
    set netlists [dict create pp_stage1_cap [role_case_netlist role_branch_cap.spice]]
    set schematic "xstage1_cap s1_ip line_p s1_qp line_n vss pp_stage1_cap\n"
    role_study::fF [lindex [role_study::branch_wiring $netlists $schematic 1] 0]
} 4.500

test role_study-branch-2 {a stage without its extracted capacitor cell fails} -body {
    role_study::branch_wiring [dict create] "xstage1_cap s1_ip line_p s1_qp line_n vss pp_stage1_cap\n" 1
} -returnCodes error -result {no extracted netlist of pp_stage1_cap}

# The schematic pass and signoff's own run of the sign-off configuration's
# ac rows, each in a folder of the test's own.
test role_study-run-1 {the schematic pass gives the worst figures that signoff's rows print} -body {
    set folder [project_relative [file join $::scratch role_study]]
    set cells [config_cells signoff/lo_tile.toml]
    set worst [role_study::pass_worst [role_study::run_pass $folder schematic $cells {}]]
    catch {exec signoff sim signoff/lo_tile.toml ac --samples 0 -j 4 --out $folder/reference 2>@1} output
    set rows [signoff_worst_rows $output]
    if {[llength $rows] != 4} {
        error "signoff printed [llength $rows] rows:\n$output"
    }
    set differences {}
    foreach {row figure} {image_ratio image_ratio_dbc phase_error phase_error_deg amplitude_imbalance amplitude_imbalance_db gain gain_db} {
        set printed [lsearch -inline -index 0 $rows $row]
        lassign [dict get $worst $figure] value condition
        if {$value != [lindex $printed 1] || $condition ne [lindex $printed 2]} {
            lappend differences "$figure: $value at $condition, signoff $printed"
        }
    }
    join $differences \n
} -result {}

# Extractions of the cells as built go to the scratch folder, so that the
# tests leave build/extracted and build/signoff as a sign-off run left them.
set study_extracted [file join [tcltest::temporaryDirectory] study_extracted]
set study_logs [file join [tcltest::temporaryDirectory] study_logs]

# the eight polyphase role cells as built
test role_study-cells-1 {no coupling between two phase nets of a polyphase role cell exceeds 1 % of its branch} -body {
    set params [read_params [file join $::root lib params.tcl]]
    set cells [role_study::polyphase_cells $params]
    role_study::check_built build/mag $cells $params
    role_study::extract_cells $cells $::study_extracted $::study_logs
    role_study::check_couplings $::study_extracted $cells
} -result 8

# lo_path as built, which takes about 90 s to extract
test role_study-path-12 {no coupling between two phase nets of lo_path that no branch joins exceeds 1 % of the last stage's branch} -body {
    set params [read_params [file join $::root lib params.tcl]]
    role_study::check_path_layout build/mag/lo_path.mag
    role_study::extract_cells lo_path $::study_extracted $::study_logs
    set stages [dict get $params stage_count]
    set couplings [role_study::path_couplings [role_study::path_netlist [role_study::path_text $::study_extracted]] \
        [role_study::sizing::polyphase_nodes $stages]]
    role_study::path_coupling_failures $couplings [role_study::stage_branch $params $stages] $stages
} -result {}

# The scaled netlist with every factor 1 and the extracted lo_path of the
# test above, each at the study's worst condition for gain.
test role_study-scale-1 {a factor of 1 reproduces the extracted lo_path's gain to the printed digit} -body {
    set folder [project_relative [file join $::scratch role_scale]]
    set text [role_study::path_text $::study_extracted]
    set netlist [role_study::path_netlist $text]
    set nets [concat {*}[dict values [role_study::sizing::node_groups 4]]]
    set places [role_study::piece_places $netlist $nets \
        [role_study::read_positions [read_text [role_study::positions_path $::study_logs]]] \
        [role_study::placed_boxes [read_text build/mag/lo_path.mag]]]
    set shares [dict create]
    foreach net $nets {
        dict set shares $net {0 0}
    }
    set scaled [role_study::scale_netlist $text [role_study::parse_scales {all:c:1 all:r:1 coupling:value:1} 4] \
        $places $shares 4 0.0]
    set cells [config_cells signoff/lo_tile.toml]
    set gains {}
    foreach {name path_text} [list extracted $text unity $scaled] {
        set config [role_study::write_variant $folder $name $cells [dict create lo_path $path_text] lo_path]
        set resistors [llength [dict get [role_study::path_netlist $path_text] resistors]]
        set figures [role_study::simulate $config runs {--corner ff_slow_passives --at temp=125 --samples 0} \
            [list count_figures $resistors 1] $name]
        lappend gains [format %.4f [dict get [lindex [dict values $figures] 0] gain_db]]
    }
    expr {[lindex $gains 0] eq [lindex $gains 1] ? "equal" : $gains}
} -result equal

file delete -force [file join [tcltest::temporaryDirectory] role_runs] \
    [file join [tcltest::temporaryDirectory] role_extracted] [file join [tcltest::temporaryDirectory] role_mag] \
    $study_extracted $study_logs
cleanupTests
