# Runs every tests/*.test inside Magic from the project root:
#   magic -dnull -noconsole -rcfile <kit magicrc> tests/run.tcl
# Tests named in tests/misses are known misses: they are printed and do not
# count as failures. TEST_FILES narrows the run to a glob of test files, and
# TEST_SCRATCH moves the scratch folder, so that two runs can go side by side.

# Magic renames Tcl's clock to orig_clock; tcltest needs it under its own name.
if {[info commands clock] eq "" && [info commands orig_clock] ne ""} {
    interp alias {} clock {} orig_clock
}
package require tcltest

set root [pwd]
set scratch [file join $root build tests]
if {[info exists env(TEST_SCRATCH)] && $env(TEST_SCRATCH) ne ""} {
    set scratch [file normalize $env(TEST_SCRATCH)]
}
set files *.test
if {[info exists env(TEST_FILES)] && $env(TEST_FILES) ne ""} {
    set files $env(TEST_FILES)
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
    tcltest::configure -testdir [file join $root tests] -tmpdir [file join $scratch tmp] \
        -singleproc 1 -file $files -outfile $log -errfile $log -verbose e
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
puts $text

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
if {$skipped} {
    puts "$skipped tests were skipped, which is not allowed"
    exit 1
}

set misses [listed_misses [file join $root tests misses]]
set unlisted 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        incr unlisted
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "listed miss now passes: $name"
    }
}
set misses_failed [expr {[llength $failed] - $unlisted}]
if {$misses_failed} {
    puts "$misses_failed listed misses are not counted as failures"
}
puts "tcltest: $passed passed, $unlisted failed"
exit [expr {$unlisted ? 1 : 0}]
