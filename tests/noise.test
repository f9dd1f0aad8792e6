package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

namespace eval files {
    source [file join $::root benches files.tcl]
}

proc noise_params {} {
    files::read_params [file join $::root lib params.tcl]
}

# The feed resistor's role cell alone from vbias to ground, its noise at
# 1 kHz through signoff at tt and 27 C, in a folder of the test's own. The
# deck holds the noise bench's analysis, and a supply only because signoff
# asks every deck to use {vdd}.
proc lone_feed_noise {} {
    set folder [file join $::scratch noise]
    file mkdir $folder
    set relative [project_relative $folder]
    set channel [open [file join $folder lone_feed.sp] w]
    puts $channel "lone feed resistor noise"
    puts $channel "xfeed vbias 0 0 feed_res"
    puts $channel "vdd vdd 0 {vdd}"
    puts $channel "rload vdd 0 1k"
    puts $channel "vdrive drive 0 dc 0 ac 1"
    puts $channel "rdrive drive 0 1k"
    puts $channel ".control"
    puts $channel "noise v(vbias) vdrive lin 1 1k 1k"
    puts $channel "setplot noise1"
    puts $channel "let vn_bias_nv = onoise_spectrum * 1e9"
    puts $channel {echo "vn_bias_nv = $&vn_bias_nv"}
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set channel [open [file join $folder lone_feed.toml] w]
    puts $channel "include = \"signoff/lo_tile.toml\"\n"
    puts $channel "\[\[bench\]\]\nname = \"lone_feed\"\ndeck = \"$relative/lone_feed.sp\""
    close $channel
    set output [exec signoff sim $relative/lone_feed.toml lone_feed --corner tt --at temp=27 2>@1]
    if {![regexp {vn_bias_nv=([0-9.eE+-]+)} $output -> value]} {
        error "no noise figure in: $output"
    }
    return $value
}

test noise-feed-1 {a lone feed resistor reads sqrt(4kTR) at 27 C and 1 kHz within 2 %} {
    set resistance [dict get [noise_params] feed_resistor_value]
    set expected [expr {1e9 * sqrt(4 * 1.380649e-23 * 300.15 * $resistance)}]
    set measured [lone_feed_noise]
    expr {abs($measured / $expected - 1) < 0.02 ? "ok" : "measured $measured, sqrt(4kTR) $expected nV/rtHz"}
} ok

cleanupTests
