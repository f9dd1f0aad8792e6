package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]

# the crossing script, loaded here for its procedures
namespace eval crossing {
    source [file join $::root benches crossing_study.tcl]
}

# The case output names its run folder RUNS. The logs are copied into a
# folder of the layout signoff writes, because the ignore list keeps logs
# below tests/cases out of the tree.
proc crossing_run {output status bench corner temp vdd names run_log post_log} {
    set runs [file join [tcltest::temporaryDirectory] crossing_runs]
    set folder ${corner}_temp_$temp
    if {$vdd ne ""} {
        append folder _vdd_$vdd
    }
    set folder [file join $runs $bench $folder]
    file delete -force $runs
    file mkdir $folder
    file copy [file join $::cases $run_log] [file join $folder run.log]
    if {$post_log ne ""} {
        file copy [file join $::cases $post_log] [file join $folder post.log]
    }
    set text [string map [list RUNS $runs] [crossing::finger::read_text [file join $::cases $output]]]
    crossing::run_figures $text $status $bench $corner $temp $vdd $names
}

set ac_names {amplitude_imbalance_db gain_db image_ratio_dbc phase_error_deg}

proc crossing_rows {file} {
    crossing::plain_rows [crossing::spec_rows [crossing::finger::read_text [file join $::cases $file]]] {bias ac}
}

test crossing_study-read-1 {a cut line is completed from the post script's log} {
    crossing_run crossing_ac_cut.out 0 ac tt_hot_high_passives 125.0 "" $ac_names crossing_ac.log crossing_ac_post.log
} {image_ratio_dbc -51.1301 phase_error_deg 0.3171 amplitude_imbalance_db 0.0040 gain_db -8.8251}

test crossing_study-read-2 {a bias run at the crossing's supply is read from both logs} {
    crossing_run crossing_bias.out 0 bias tt_hot_high_passives 125.0 1.2 {idd_ua vgate_dev_pct} crossing_bias.log crossing_bias_post.log
} {idd_ua 84.3817 vgate_dev_pct 4.0209}

test crossing_study-read-3 {a run with a missed row is read, not failed} {
    crossing_run crossing_bias_missed.out 1 bias tt_hot_high_passives 125.0 1.2 {idd_ua vgate_dev_pct} crossing_bias.log crossing_bias_post.log
} {idd_ua 84.3817 vgate_dev_pct 4.0209}

test crossing_study-read-4 {a figure missing from the logs fails} -body {
    crossing_run crossing_ac_missing.out 0 ac tt_hot_high_passives 125.0 "" $ac_names crossing_ac.log crossing_ac_missing_post.log
} -returnCodes error -result {the log holds 3 figures, signoff printed 4}

test crossing_study-read-5 {a figure that no run printed fails} -body {
    crossing_run crossing_bias.out 0 bias tt_hot_high_passives 125.0 1.2 {idd_ua vgate_dev_pct vbias_v} crossing_bias.log crossing_bias_post.log
} -returnCodes error -result {no figure vbias_v}

test crossing_study-read-6 {a garbled value in signoff's line fails} -body {
    crossing_run crossing_ac_garbled.out 0 ac tt_hot_high_passives 125.0 "" $ac_names crossing_ac.log crossing_ac_post.log
} -returnCodes error -result {garbled value "none" of gain_db of ac at tt_hot_high_passives}

test crossing_study-read-7 {a garbled value in the log fails} -body {
    crossing_run crossing_ac_garbled_log.out 0 ac tt_hot_high_passives 125.0 "" $ac_names crossing_ac.log crossing_ac_garbled_post.log
} -returnCodes error -result {garbled value "nan" of amplitude_imbalance_db}

test crossing_study-read-8 {a failed run fails} -body {
    crossing_run crossing_ac_failed.out 1 ac tt_hot_high_passives 125.0 "" $ac_names crossing_ac.log ""
} -returnCodes error -match glob -result {ac at tt_hot_high_passives failed: ngspice: Error: no such vector gate_qp*}

test crossing_study-read-9 {a run that exits non-zero with every row met fails} -body {
    crossing_run crossing_bias.out 1 bias tt_hot_high_passives 125.0 1.2 {idd_ua vgate_dev_pct} crossing_bias.log crossing_bias_post.log
} -returnCodes error -result {signoff sim of bias at tt_hot_high_passives exited 1 with no missed row}

test crossing_study-read-10 {a run at another supply than asked fails} -body {
    crossing_run crossing_bias.out 0 bias tt_hot_high_passives 125.0 1.3 {idd_ua vgate_dev_pct} crossing_bias.log crossing_bias_post.log
} -returnCodes error -result {bias at tt_hot_high_passives ran at vdd=1.2, not 1.3}

test crossing_study-limits-1 {the plain rows of our benches are read with their limits} {
    lmap row [crossing_rows crossing_limits.toml] {
        list [dict get $row name] [crossing::limit_text $row] [dict get $row at]
    }
} {{image_ratio {at most -30} {temp {-40 125}}} {gain {at least -15} {temp {-40 125}}} {gate_bias {at most 15} {temp {-40 125} vdd {1.1 1.3}}}}

test crossing_study-limits-2 {a garbled limit fails} -body {
    crossing_rows crossing_limits_garbled.toml
} -returnCodes error -result {garbled max "fifteen" of row gate_bias}

test crossing_study-limits-3 {a crossing outside a row's supply range fails} -body {
    crossing::check_ranges {{sf_hot_1v4 sf typical 125 1.4}} [crossing_rows crossing_limits.toml]
} -returnCodes error -result {sf_hot_1v4 at vdd 1.4 is outside row gate_bias (1.1 to 1.3)}

test crossing_study-met-1 {a value at a max is met, just past it is missed} {
    list [crossing::met {max 15} 15] [crossing::met {max 15} 15.0001]
} {1 0}

test crossing_study-met-2 {a value at a min is met, just past it is missed} {
    list [crossing::met {min -15} -15] [crossing::met {min -15} -15.0001]
} {1 0}

test crossing_study-met-3 {a negative value does not meet a lone max of zero or more} {
    list [crossing::met {max 150} -1] [crossing::met {max -30} -51]
} {0 1}

test crossing_study-worst-1 {the greatest value of a max row is worst, listed first} {
    crossing::worst {max 15} {sf_hot_1v1 fs_hot_1v1} {13.4533 5.0332}
} {13.4533 sf_hot_1v1}

test crossing_study-worst-2 {the greatest value of a max row is worst, listed last} {
    crossing::worst {max 15} {fs_hot_1v1 sf_hot_1v1} {5.0332 13.4533}
} {13.4533 sf_hot_1v1}

test crossing_study-worst-3 {the least value of a min row is worst, listed first} {
    crossing::worst {min -15} {tt_cold_low_passives tt_hot_high_passives} {-9.0545 -8.8251}
} {-9.0545 tt_cold_low_passives}

test crossing_study-worst-4 {the least value of a min row is worst, listed last} {
    crossing::worst {min -15} {tt_hot_high_passives tt_cold_low_passives} {-8.8251 -9.0545}
} {-9.0545 tt_cold_low_passives}

file delete -force [file join [tcltest::temporaryDirectory] crossing_runs]
cleanupTests
