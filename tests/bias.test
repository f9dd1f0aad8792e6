package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]

namespace eval bias {
    source [file join $::root benches gate_bias.tcl]
}

proc bias_figure {log {params bias_params.tcl}} {
    set levels [bias::gate_levels [file join $::cases $log]]
    lassign [bias::worst_gate $levels [bias::stored_nominal [file join $::cases $params]]] gate value
    list $gate [format %.3f $value]
}

# (0.7136 - 0.6100) / 0.7136 = 14.518 %, plus 0.1 % for the nominal
test bias-gate-1 {the worst gate listed first is picked, with the tolerance added} {
    bias_figure bias_worst_first.log
} {gate_ip 14.618}

test bias-gate-2 {the worst gate listed last is picked} {
    bias_figure bias_worst_last.log
} {gate_qn 14.618}

# (0.8197 - 0.7136) / 0.7136 = 14.868 %: a level above the nominal counts as
# its magnitude
test bias-gate-3 {a gate above the nominal prints the magnitude} {
    bias_figure bias_above.log
} {gate_ip 14.968}

test bias-gate-4 {a missing gate level fails} -body {
    bias_figure bias_missing_gate.log
} -returnCodes error -match glob -result {no level for gate_qp in *}

test bias-gate-5 {a garbled gate level fails} -body {
    bias_figure bias_garbled.log
} -returnCodes error -match glob -result {unparsed level "nan" of gate_in in *}

test bias-gate-6 {a gate reported twice fails} -body {
    bias_figure bias_twice.log
} -returnCodes error -match glob -result {gate_ip is reported twice in *}

test bias-gate-7 {a missing nominal fails} -body {
    bias_figure bias_worst_first.log bias_params_no_nominal.tcl
} -returnCodes error -match glob -result {no gate_bias_nominal in *}

test bias-gate-8 {a garbled nominal fails} -body {
    bias_figure bias_worst_first.log bias_params_garbled.tcl
} -returnCodes error -match glob -result {gate_bias_nominal "0,7136" in * is not a positive number}

test bias-gate-9 {a missing log fails} -body {
    bias_figure no_such_run.log
} -returnCodes error -match glob -result {couldn't open *}

test bias-gate-10 {the committed parameter file holds the nominal} {
    expr {[bias::stored_nominal [file join $::root lib params.tcl]] > 0}
} 1

test bias-post-1 {the post script fails with a message on a bad log} -body {
    exec tclsh [file join $::root benches gate_bias.tcl] [file join $::cases bias_missing_gate.log] \
        [file join $::cases bias_params.tcl]
} -returnCodes error -match glob -result {gate_bias: no level for gate_qp in *}

test bias-post-2 {the post script prints the figure} {
    exec tclsh [file join $::root benches gate_bias.tcl] [file join $::cases bias_worst_last.log] \
        [file join $::cases bias_params.tcl]
} "worst gate gate_qn\nvgate_dev_pct = 14.6179"


# One corner of the bias bench through signoff, with the current of every
# mirror device read from the same run. The deck is the bench with one line
# more for each device, written from the unit counts of lib/params.tcl.
proc bias_run {} {
    if {[info exists ::bias_run]} {
        return $::bias_run
    }
    set folder [file join $::scratch bias]
    file mkdir $folder
    set relative [project_relative $folder]
    set params [bias::read_params [file join $::root lib params.tcl]]

    set lines {"let reference = 0" "let mirrored = 0"}
    foreach {vector name key} {reference xref bias_reference_units mirrored xsource bias_source_units} {
        for {set k 1} {$k <= [dict get $params $key]} {incr k} {
            lappend lines "let $vector = $vector + abs(@m.xdut.xbias.${name}_$k.msky130_fd_pr__pfet_01v8_lvt\[id\])"
        }
    }
    lappend lines "let reference_ua = reference * 1e6" "let mirrored_ua = mirrored * 1e6" \
        {echo "current reference $&reference_ua"} {echo "current mirrored $&mirrored_ua"}
    set deck [read_log [file join $::root benches bias.sp]]
    set deck [string map [list ".endc" "[join $lines \n]\n.endc"] $deck]
    set channel [open [file join $folder bias_currents.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set channel [open [file join $folder bias_currents.toml] w]
    puts $channel "include = \"signoff/lo_tile.toml\""
    puts $channel ""
    puts $channel "\[\[bench\]\]"
    puts $channel "name = \"currents\""
    puts $channel "deck = \"$relative/bias_currents.sp\""
    puts $channel "post = \"tclsh benches/gate_bias.tcl\""
    close $channel

    set ::bias_run [exec signoff sim $relative/bias_currents.toml currents \
        --corner ss --at temp=125 --at vdd=1.1 --schematic 2>@1]
    set ::bias_log [read_log [lindex [glob build/signoff/bias_currents.sim.currents/spec/currents/*/run.log] 0]]
    return $::bias_run
}

proc read_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc log_value {pattern} {
    if {![regexp -line $pattern $::bias_log -> value]} {
        error "no match for $pattern in the bias run"
    }
    return $value
}

test bias-run-1 {the supply current is the reference and the mirrored current} {
    regexp {idd_ua=([0-9.]+)} [bias_run] -> figure
    set sum [expr {[log_value {^current reference (\S+)}] + [log_value {^current mirrored (\S+)}]}]
    list [expr {abs($figure / $sum - 1) < 1e-4}] [expr {[log_value {^current mirrored (\S+)}] > 50}]
} {1 1}

test bias-run-2 {the gate-bias figure is the worst printed level against the nominal} {
    regexp {vgate_dev_pct=([0-9.]+)} [bias_run] -> figure
    set nominal [bias::stored_nominal [file join $::root lib params.tcl]]
    set worst 0
    foreach gate {gate_ip gate_in gate_qp gate_qn} {
        set level [log_value "^gate $gate (\\S+)"]
        set worst [expr {max($worst, abs($level - $nominal) / $nominal * 100)}]
    }
    expr {abs($figure - ($worst + 0.1)) < 2e-3}
} 1

cleanupTests
