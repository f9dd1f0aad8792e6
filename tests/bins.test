package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]
namespace eval bins {
    source [file join $::root lib make_bins.tcl]
}

test bins-read-1 {bins of two devices in nm} {
    bins::read_bins [file join $cases models_small.spice] {nfet_01v8_lvt nfet_03v3_nvt}
} {nfet_01v8_lvt {{150 180 1000 3000} {150 180 420 1000}} nfet_03v3_nvt {{500 600 4000 101000}}}

test bins-read-2 {a device absent from the file fails} -body {
    bins::read_bins [file join $cases models_small.spice] {nfet_01v8_lvt nfet_05v0_nvt}
} -returnCodes error -match glob -result {no subcircuit sky130_fd_pr__nfet_05v0_nvt in *}

test bins-read-3 {a bin without wmax fails} -body {
    bins::read_bins [file join $cases models_no_wmax.spice] {nfet_01v8_lvt}
} -returnCodes error -result {model nlowvt_model.1 of nfet_01v8_lvt has no wmax}

test bins-read-4 {a garbled bin limit fails} -body {
    bins::read_bins [file join $cases models_garbled.spice] {nfet_01v8_lvt}
} -returnCodes error -match glob -result {unparsed lmax in *}

test bins-read-5 {a missing model file fails} -body {
    bins::read_bins [file join $cases no_such_models.spice] {nfet_01v8_lvt}
} -returnCodes error -match glob -result {couldn't open *}

test bins-table-1 {the committed table is the one the kit's models give now} {
    set models $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
    set fresh [file join $::scratch bins.tcl]
    bins::write_bins [bins::read_bins $models {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt nfet_05v0_nvt}] $fresh
    set channel [open $fresh]
    set made [read $channel]
    close $channel
    set channel [open [file join $::root lib lepus bins.tcl]]
    set committed [read $channel]
    close $channel
    expr {$made eq $committed}
} 1

cleanupTests
