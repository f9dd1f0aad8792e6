package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]

namespace eval ac {
    source [file join $::root benches ac_figures.tcl]
}

proc ac_case {name {low 0.9e9} {high 1.8e9}} {
    lassign [ac::read_table [file join $::cases $name]] frequencies phasors
    set figures [ac::ac_figures $frequencies $phasors $low $high]
    set result {}
    foreach key {image phase amplitude gain} {
        lassign [dict get $figures $key] where value
        lappend result $key [expr {[string is double $where] ? $where / 1e9 : $where}] [format %.3f $value]
    }
    return $result
}

# The tables hold a 2 degree phase error and a 0.5 dB imbalance at one
# frequency and 0.5 degree and 0.1 dB elsewhere: |1 - a e^(j2)| / |1 + a e^(j2)|
# with a = 0.5 dB is -29.459 dBc. One gate is 0.19 of the 1 V across the pins
# at 1.8 GHz, -14.425 dB, with its partner raised so that I and Q keep their size.
test ac-worst-1 {the worst frequency listed first is picked, and the least gate} {
    ac_case ac_worst_first.txt
} {image 0.9 -29.459 phase 0.9 2.000 amplitude 0.9 0.500 gain gate_ip -14.425}

test ac-worst-2 {the worst frequency listed last is picked, and the least gate} {
    ac_case ac_worst_last.txt
} {image 1.8 -29.459 phase 1.8 2.000 amplitude 1.8 0.500 gain gate_qn -14.425}

test ac-table-1 {a missing gate column fails} -body {
    ac_case ac_missing_gate.txt
} -returnCodes error -match glob -result {the header of * is "frequency * v(gate_qp) v(gate_qp) v(gate_qp) v(gate_qp)", not *}

test ac-table-2 {a garbled value fails} -body {
    ac_case ac_garbled.txt
} -returnCodes error -match glob -result {unparsed value "nan" on line 7 of *}

test ac-table-3 {a sweep of fewer than 19 frequencies fails} -body {
    ac_case ac_short.txt
} -returnCodes error -match glob -result {* holds 18 frequencies, fewer than 19}

test ac-table-4 {a sweep that stops short of the band fails} -body {
    ac_case ac_worst_first.txt 0.9e9 1.9e9
} -returnCodes error -result {the sweep from 9.00000000e+08 Hz to 1.80000000e+09 Hz does not cover the band 0.9e9 Hz to 1.9e9 Hz}

test ac-table-5 {a missing table fails} -body {
    ac_case no_such_table.txt
} -returnCodes error -match glob -result {couldn't open *}

test ac-post-1 {the post script prints the four figures} {
    set output [exec tclsh [file join $::root benches ac_figures.tcl] [file join $::cases ac_worst_last.txt] \
        [file join $::root lib sizing_input.txt]]
    regexp -all -inline -line {^\S+ = \S+$} $output
} {{image_ratio_dbc = -29.4591} {phase_error_deg = 2.0000} {amplitude_imbalance_db = 0.5000} {gain_db = -14.4249}}

test ac-post-2 {the post script fails with a message on a bad table} -body {
    exec tclsh [file join $::root benches ac_figures.tcl] [file join $::cases ac_short.txt] \
        [file join $::root lib sizing_input.txt]
} -returnCodes error -match glob -result {ac_figures: * fewer than 19}

# Runs of the ac bench through signoff at tt and 27 C, in a folder of the
# test's own: the bench as it is, and a copy with the Q gate probes swapped.
proc ac_run {name {swap 0}} {
    if {[info exists ::ac_runs($name)]} {
        return $::ac_runs($name)
    }
    set folder [file join $::scratch ac $name]
    file mkdir $folder
    set relative [project_relative $folder]
    set channel [open [file join $::root benches ac.sp]]
    set deck [read $channel]
    close $channel
    if {$swap} {
        set deck [string map {"gate_qp gate_qn vdd 0 lo_tile" "gate_qn gate_qp vdd 0 lo_tile"} $deck]
    }
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder $name.toml] w]
    puts $channel "include = \"signoff/lo_tile.toml\"\n"
    puts $channel "\[\[bench\]\]\nname = \"$name\"\ndeck = \"$relative/$name.sp\"\npost = \"tclsh benches/ac_figures.tcl\""
    close $channel
    exec signoff sim $relative/$name.toml $name --corner tt --at temp=27 2>@1
    set table [lindex [glob build/signoff/$name.sim.$name/spec/$name/*/ac_gates.txt] 0]
    set ::ac_runs($name) [ac::read_table $table]
    return $::ac_runs($name)
}

# The sizing script's closed form for the committed design at 1.8 GHz,
# without the wiring, the routes and the series resistance, which the
# schematic does not hold.
proc closed_form {} {
    namespace eval sizing_form {
        source [file join $::root lib sizing.tcl]
    }
    set input [sizing_form::read_input [file join $::root lib sizing_input.txt]]
    set wiring [sizing_form::read_wiring [file join $::root lib sizing_wiring.txt] [dict get $input stages]]
    set design [sizing_form::size_network [sizing_form::kit_models $::env(PDK_ROOT)/sky130A] $input $wiring]
    dict set design stages [lmap stage [dict get $design stages] {dict set stage branch 0.0}]
    dict set design shunts [dict map {node value} [dict get $design shunts] {expr {0.0}}]
    set network [sizing_form::network $design]
    lassign [sizing_form::differential [dict get [sizing_form::transfer $network 1.8e9] gates]] i q
    list [sizing_form::gain_db $network 1.8e9] [sizing_form::image_ratio_db $i $q]
}

proc bench_at_top {name {swap 0}} {
    lassign [ac_run $name $swap] frequencies phasors
    set top [lsearch -exact -real $frequencies 1.8e9]
    set pins [ac::sizing::cabs [ac::sizing::csub [lindex [dict get $phasors lo_p] $top] [lindex [dict get $phasors lo_n] $top]]]
    set gain Inf
    foreach gate {gate_ip gate_in gate_qp gate_qn} {
        set gain [expr {min($gain, 20 * log10([ac::sizing::cabs [lindex [dict get $phasors $gate] $top]] / $pins))}]
    }
    set i [ac::sizing::csub [lindex [dict get $phasors gate_ip] $top] [lindex [dict get $phasors gate_in] $top]]
    set q [ac::sizing::csub [lindex [dict get $phasors gate_qp] $top] [lindex [dict get $phasors gate_qn] $top]]
    list $gain [ac::sizing::image_ratio_db $i $q]
}

test ac-form-1 {the bench's gain at 1.8 GHz is within 1 dB of the sizing script's closed form} {
    lassign [bench_at_top ac_plain] bench
    lassign [closed_form] form
    set difference [expr {abs($bench - $form)}]
    expr {$difference < 1.0 ? "ok" : "bench $bench dB, closed form $form dB"}
} ok

test ac-form-2 {the bench's image ratio at 1.8 GHz is within 3 dB of the closed form} {
    lassign [bench_at_top ac_plain] -> bench
    lassign [closed_form] -> form
    expr {$form < -40 && abs($bench - $form) < 3.0 ? "ok" : "bench $bench dBc, closed form $form dBc"}
} ok

test ac-sense-1 {swapping the Q gate probes turns the image ratio above 0 dBc} {
    lassign [bench_at_top ac_swapped 1] -> image
    expr {$image > 0 ? "ok" : "image ratio $image dBc"}
} ok

cleanupTests
