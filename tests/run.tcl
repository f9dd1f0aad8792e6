# Magic renames Tcl's clock to orig_clock; tcltest needs it under its own name.
if {[info commands clock] eq "" && [info commands orig_clock] ne ""} {
    interp alias {} clock {} orig_clock
}
package require tcltest

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set root [pwd]
set scratch [file normalize [setting TEST_SCRATCH [file join $root build tests]]]
set files [setting TEST_FILES *.test]
set test_dir [file normalize [setting TEST_DIR [file join $root tests]]]
if {![file isdirectory $test_dir]} {
    puts "tests could not run: no test folder $test_dir"
    exit 1
}
file delete -force $scratch
file mkdir [file join $scratch tmp]
set log [file join $scratch tcltest.log]

proc listed_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $channel
    return $misses
}

set status [catch {
    source [file join $root lib lepus lepus.tcl]
    tcltest::configure -testdir $test_dir -tmpdir [file join $scratch tmp] \
        -singleproc 1 -file $files -outfile $log -errfile $log -verbose pe
    tcltest::runAllTests
} problem]
catch {close [tcltest::outputChannel]}
if {$status} {
    puts "tests could not run: $problem"
    exit 1
}

set channel [open $log]
set text [read $channel]
close $channel

# Every passing test leaves a line, which the run reads but does not print.
# tcltest names each file on a line of its own before sourcing it, reports
# a file that failed to source or stopped with an error on the line after
# its tests, and lists those files again at the end.
set passing {}
set shown {}
set broken {}
set current ""
set section 0
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
        lappend passing $name
        continue
    }
    lappend shown $line
    if {$section} {
        if {[regexp {^\s+(\S+)\s*$} $line -> name]} {
            lappend broken $name
        } elseif {[string trim $line] ne ""} {
            set section 0
        }
    } elseif {[regexp {^(\S+\.test)$} $line -> name]} {
        set current $name
    } elseif {[regexp {^Test file error: } $line]} {
        lappend broken [expr {$current eq "" ? "an unnamed test file" : $current}]
    } elseif {[regexp {^Test files exiting with errors:} $line]} {
        set section 1
    }
}
puts [join $shown \n]
set broken [lsort -unique $broken]

set failed {}
foreach {whole name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
    lappend failed $name
}
set failed [lsort -unique $failed]
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped count]} {
    puts "tests ran but left no totals in $log"
    exit 1
}
if {$count != [llength $failed]} {
    puts "tcltest counted $count failures but named [llength $failed]"
    exit 1
}
if {$passed != [llength $passing]} {
    puts "tcltest counted $passed passed tests but named [llength $passing]"
    exit 1
}
if {$skipped} {
    puts "$skipped tests were skipped, which is not allowed"
    exit 1
}
if {!$total} {
    puts "no test ran from $files in $test_dir"
    exit 1
}

set misses [listed_misses [file join $test_dir misses]]
set unlisted 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        incr unlisted
    }
}
foreach name $misses {
    if {$name in $passing} {
        puts "listed miss now passes: $name"
    }
}
set misses_failed [expr {[llength $failed] - $unlisted}]
if {$misses_failed} {
    puts "$misses_failed listed misses are not counted as failures"
}
foreach name $broken {
    puts "test file failed to load or stopped with an error: $name"
}
puts "tcltest: $passed passed, [expr {$unlisted + [llength $broken]}] failed"
exit [expr {$unlisted || [llength $broken] ? 1 : 0}]
