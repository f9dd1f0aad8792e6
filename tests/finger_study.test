package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]

# the study script, loaded here for its procedures
namespace eval study {
    source [file join $::root benches finger_study.tcl]
}

proc study_figures {output log corner temp vdd names} {
    lassign [study::console_line [study::read_text [file join $::cases $output]] bias $corner $temp $vdd] shown more
    study::checked_figures $shown $more [study::log_figures [study::read_text [file join $::cases $log]]] $names
}

test finger_study-read-1 {every figure of the condition asked for is read from the run's log} {
    study_figures finger_study_two.out finger_study.log ff 125 1.1 {vrep_a idd_a vrep_b idd_b}
} {vrep_a 0.612345 idd_a 101.234 vrep_b 0.598765 idd_b 100.987}

test finger_study-read-2 {the log is the run folder of the line's condition} {
    lindex [study::console_line [study::read_text [file join $cases finger_study_two.out]] bias ff 125 1.1] 2
} tests/cases/finger_study_runs/spec/bias/ff_temp_125.0_vdd_1.1/run.log

test finger_study-read-3 {a condition without a line fails} -body {
    study_figures finger_study_two.out finger_study.log tt 27 1.1 {vrep_a}
} -returnCodes error -result {no line of bias at tt, 27 C, 1.1 V}

test finger_study-read-4 {a failed run fails} -body {
    study_figures finger_study_failed.out finger_study.log ff 125 1.1 {vrep_a}
} -returnCodes error -match glob -result {bias at ff, 125 C, 1.1 V failed: ngspice: Error: unknown subckt*}

test finger_study-read-5 {a garbled value in signoff's line fails} -body {
    study_figures finger_study_none.out finger_study.log ff 125 1.1 {vrep_a}
} -returnCodes error -result {garbled value "none" of idd_a at ff, 125 C, 1.1 V}

test finger_study-read-6 {a figure missing from the log fails} -body {
    study_figures finger_study_two.out finger_study_missing.log ff 125 1.1 {vrep_a}
} -returnCodes error -result {the log holds 3 figures, signoff printed 4}

test finger_study-read-7 {a figure that nothing printed fails} -body {
    study_figures finger_study_two.out finger_study.log ff 125 1.1 {vrep_a vrep_c}
} -returnCodes error -result {no figure vrep_c}

test finger_study-read-8 {a garbled value in the log fails} -body {
    study_figures finger_study_two.out finger_study_garbled.log ff 125 1.1 {vrep_a}
} -returnCodes error -result {garbled value "nan" of idd_b}

test finger_study-read-9 {a log value unlike signoff's line fails} -body {
    study_figures finger_study_two.out finger_study_unlike.log ff 125 1.1 {vrep_a}
} -returnCodes error -result {vrep_a is 0.61235 in signoff's line but 0.623450 in the log}

test finger_study-read-10 {a missing log fails} -body {
    study_figures finger_study_two.out finger_study_no_such.log ff 125 1.1 {vrep_a}
} -returnCodes error -match glob -result {couldn't open *}

test finger_study-worst-1 {the greatest value listed first is picked} {
    study::greatest {{ff 125 1.1} {ss -40 1.1} {tt 27 1.2}} {13.01 11.07 0.1}
} {13.01 {ff 125 1.1}}

test finger_study-worst-2 {the greatest value listed last is picked} {
    study::greatest {{tt 27 1.2} {ss -40 1.1} {ff 125 1.1}} {0.1 11.07 13.01}
} {13.01 {ff 125 1.1}}

test finger_study-worst-3 {unequal lists fail} -body {
    study::greatest {{tt 27 1.2} {ss -40 1.1}} {0.1}
} -returnCodes error -result {2 conditions for 1 values}

cleanupTests
