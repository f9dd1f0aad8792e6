package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set runner_folder [file join [tcltest::temporaryDirectory] runner]

# The test runner in a Magic of its own, on a scratch folder of test files
# copied from tests/cases with a misses file that lists misses. Returns
# {exit_code output}.
proc run_runner {files misses} {
    set tests [file join $::runner_folder tests]
    file delete -force $::runner_folder
    file mkdir $tests
    foreach file $files {
        file copy [file join $::root tests cases $file] $tests
    }
    write_text [file join $tests misses] [join [lmap name $misses {string cat "$name listed for the runner's test"}] \n]\n
    run_in $tests
}

proc run_in {tests} {
    set status [catch {
        exec env TEST_DIR=$tests TEST_SCRATCH=[file join $::runner_folder scratch] TEST_FILES=*.test \
            {*}[magic_command] [file join $::root tests run.tcl] < /dev/null 2>@1
    } output options]
    set exit_code 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not finish: $output"
        }
        set exit_code [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $exit_code $output
}

proc last_line {output} {
    lindex [split [string trimright $output] \n] end
}

test runner-1 {files that all load and pass exit 0 with the count last} -body {
    lassign [run_runner runner_pass.test {}] exit_code output
    list $exit_code [last_line $output]
} -result {0 {tcltest: 2 passed, 0 failed}}

test runner-2 {a file that fails to source fails the run and is named} -body {
    lassign [run_runner {runner_pass.test runner_syntax.test} {}] exit_code output
    list $exit_code [regexp -line {^test file failed to load or stopped with an error: runner_syntax.test$} $output] \
        [last_line $output]
} -result {1 1 {tcltest: 3 passed, 1 failed}}

test runner-3 {a file that stops with an error after its tests fails the run and is named} -body {
    lassign [run_runner {runner_pass.test runner_stops.test} {}] exit_code output
    list $exit_code [regexp -line {^test file failed to load or stopped with an error: runner_stops.test$} $output]
} -result {1 1}

test runner-4 {a listed miss that never ran is not reported as passing} -body {
    lassign [run_runner {runner_pass.test runner_syntax.test} {runner-syntax-2 runner-other-1}] exit_code output
    list $exit_code [regexp {listed miss now passes} $output]
} -result {1 0}

test runner-5 {a listed miss that ran and passed is reported} -body {
    lassign [run_runner runner_pass.test runner-pass-2] exit_code output
    list $exit_code [regexp -all -line {^listed miss now passes: runner-pass-2$} $output]
} -result {0 1}

test runner-6 {a listed miss that fails does not fail the run, an unlisted one does} -body {
    lassign [run_runner {runner_pass.test runner_fails.test} runner-fails-1] listed
    lassign [run_runner {runner_pass.test runner_fails.test} {}] unlisted output
    list $listed $unlisted [last_line $output]
} -result {0 1 {tcltest: 2 passed, 1 failed}}

test runner-7 {a folder without test files fails} -body {
    lassign [run_runner {} {}] exit_code output
    list $exit_code [regexp {no test ran} $output]
} -result {1 1}

test runner-8 {a test folder that does not exist fails} -body {
    file delete -force $::runner_folder
    lassign [run_in [file join $::runner_folder nowhere]] exit_code output
    list $exit_code [regexp {no test folder} $output]
} -result {1 1}

file delete -force $runner_folder
cleanupTests
