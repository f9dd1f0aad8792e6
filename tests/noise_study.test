package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]

namespace eval noise_study {
    source [file join $::root benches noise_study.tcl]
}

proc study_case {name} {
    set channel [open [file join $::cases $name]]
    set output [read $channel]
    close $channel
    noise_study::extremes [noise_study::noise_values $output]
}

test noise_study-1 {the greatest value listed first is picked, and the least} {
    study_case noise_study_first.out
} {{{tt temp=27} 8.1000} {{tt temp=-40} 71.5251}}

test noise_study-2 {the greatest value listed last is picked} {
    lindex [study_case noise_study_last.out] 1
} {{ff_slow_passives temp=125} 71.5251}

test noise_study-3 {a garbled value fails} -body {
    study_case noise_study_garbled.out
} -returnCodes error -result {garbled noise "nan" at ss temp=-40}

test noise_study-4 {a failed run fails} -body {
    study_case noise_study_failed.out
} -returnCodes error -result {no noise figure at ss temp=125: ngspice: Error: singular matrix; see run.log}

test noise_study-5 {a missing condition fails} -body {
    study_case noise_study_short.out
} -returnCodes error -result {14 noise values, not 15}

cleanupTests
