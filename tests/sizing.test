package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]
set input_path [file join $::root lib sizing_input.txt]
set wiring_path [file join $::root lib sizing_wiring.txt]
set budget_path [file join $::root lib path_budget.txt]

# the sizing script, loaded here for its procedures
namespace eval sizing {
    source [file join $::root lib sizing.tcl]
}

# kit models and the committed design, made once on first use
proc kit {} {
    if {![info exists ::sizing_models]} {
        set ::sizing_models [sizing::kit_models $::env(PDK_ROOT)/sky130A]
    }
    return $::sizing_models
}

proc committed_design {} {
    if {![info exists ::sizing_design]} {
        set input [sizing::read_input $::input_path]
        set ::sizing_design [sizing::size_network [kit] $input \
            [sizing::read_wiring $::wiring_path [dict get $input stages]] \
            [sizing::read_budget_file $::budget_path [dict get $input stages]]]
    }
    return $::sizing_design
}

# Cases size with no wiring unless they name their own, so that they do not
# move with the committed wiring file.
proc size_case {name {wiring sizing_wiring_zero.txt}} {
    set input [sizing::read_input [file join $::cases $name]]
    sizing::size_network [kit] $input [sizing::read_wiring [file join $::cases $wiring] [dict get $input stages]]
}

# the reference input, with no wiring or with a wiring case
proc reference_design {} {
    if {![info exists ::sizing_reference]} {
        set ::sizing_reference [size_case sizing_reference.txt]
    }
    return $::sizing_reference
}

proc size_wired {wiring} {
    size_case sizing_reference.txt $wiring
}

# a wiring case in F by node, converted here and not by the script
proc case_shunts {name stages} {
    set wiring [sizing::read_wiring [file join $::cases $name] $stages]
    set shunts [dict create]
    foreach node [sizing::polyphase_nodes $stages] {
        dict set shunts $node [expr {[dict get $wiring $node] * 1e-15}]
    }
    return $shunts
}

# One ngspice run in its own folder under build/tests, on one thread.
proc run_spice {name deck} {
    set folder [file join $::scratch sizing $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    return $output
}

proc spice_value {output label} {
    if {![regexp -line "^$label (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        error "no $label in the ngspice output"
    }
    return $value
}

# The ideal network as an ngspice deck: 1 V differential source, 50 ohm each
# side, coupling capacitors, first-stage inputs tied in pairs, each stage's
# capacitor to I+ from Q+, to Q+ from I-, to I- from Q-, to Q- from I+, and
# each node's shunt to ground. Nodes are named as in cells/lo_path.spice.
# The lines hold 1 Tohm to ground, the DC path the bias resistors give.
proc ideal_deck {network frequency} {
    set names {ip qp in qn}
    set feed {qp in qn ip}
    set series [expr {[dict exists $network series] ? [dict get $network series] : {}}]
    set nodes [list lo_p lo_n line_p line_n]
    set lines [list "* ideal polyphase network" \
        "vp source_p 0 dc 0 ac 0.5" \
        "vn source_n 0 dc 0 ac 0.5 180" \
        "rsp source_p lo_p [dict get $network source]" \
        "rsn source_n lo_n [dict get $network source]" \
        "ccp [downstream lo_p $series] [upstream line_p $series] [dict get $network coupling]" \
        "ccn [downstream lo_n $series] [upstream line_n $series] [dict get $network coupling]" \
        "rdp [downstream line_p $series] 0 1e12" \
        "rdn [downstream line_n $series] 0 1e12"]
    set inputs [dict create ip line_p qp line_p in line_n qn line_n]
    set count [llength [dict get $network stages]]
    set k 0
    foreach stage [dict get $network stages] {
        incr k
        lassign $stage resistors capacitors
        set outputs [dict create]
        foreach name $names {
            dict set outputs $name [expr {$k == $count ? "gate_$name" : "s${k}_$name"}]
            lappend nodes [dict get $outputs $name]
        }
        foreach name $names from $feed resistor $resistors capacitor $capacitors {
            lappend lines "r${k}_$name [downstream [dict get $inputs $name] $series] [upstream [dict get $outputs $name] $series] [format %.9g $resistor]"
            lappend lines "c${k}_$name [downstream [dict get $inputs $from] $series] [upstream [dict get $outputs $name] $series] [format %.9g $capacitor]"
        }
        set inputs $outputs
    }
    foreach name $names {
        lappend lines "cload_$name gate_$name 0 [format %.9g [dict get $network load]]"
    }

    # each node's shunt whole, or half on each side of its resistance
    foreach node $nodes {
        set shunt [expr {[dict exists $network shunts $node] ? [dict get $network shunts $node] : 0.0}]
        set ohms [expr {[dict exists $series $node] ? [dict get $series $node] : 0.0}]
        if {$ohms == 0} {
            lappend lines "cwire_$node $node 0 [format %.9g $shunt]"
            continue
        }
        lappend lines "rseries_$node [upstream $node $series] [downstream $node $series] [format %.9g $ohms]" \
            "cup_$node [upstream $node $series] 0 [format %.9g [expr {$shunt / 2}]]" \
            "cdown_$node [downstream $node $series] 0 [format %.9g [expr {$shunt / 2}]]"
    }
    lappend lines ".control" "ac lin 1 $frequency $frequency"
    foreach name $names {
        lappend lines "let t_$name = v(gate_$name) / (v(lo_p) - v(lo_n))" \
            "let re_$name = real(t_$name)" "let im_$name = imag(t_$name)" \
            "echo \"transfer_$name \$&re_$name \$&im_$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# A node with a series resistance splits into its upstream side, where the
# devices that feed it join, and its downstream side. The pins are lo's
# upstream side and the gates' downstream side holds the load.
proc upstream {node series} {
    if {![dict exists $series $node] || [dict get $series $node] == 0 || $node in {lo_p lo_n}} {
        return $node
    }
    return ${node}_up
}

proc downstream {node series} {
    if {[dict exists $series $node] && [dict get $series $node] != 0 && $node in {lo_p lo_n}} {
        return ${node}_down
    }
    return $node
}

proc spice_transfer {output name} {
    if {![regexp -line "^transfer_$name (\\S+) (\\S+)$" $output -> re im]
        || ![string is double -strict $re] || ![string is double -strict $im]} {
        error "no transfer of gate_$name in the ngspice output"
    }
    return [list $re $im]
}

# closed-form transfer of each gate against the differential pin voltage
proc script_transfers {network frequency} {
    set result [sizing::transfer $network $frequency]
    lassign [dict get $result pins] pin_p pin_n
    set pins [sizing::csub $pin_p $pin_n]
    lmap gate [dict get $result gates] {sizing::cdiv $gate $pins}
}

proc spice_transfers {network frequency name} {
    set output [run_spice $name [ideal_deck $network $frequency]]
    lmap phase {ip qp in qn} {spice_transfer $output $phase}
}

# least gate gain (dB) and image ratio (dBc) of ip qp in qn transfers
proc transfer_figures {transfers} {
    lassign $transfers ip qp in qn
    set gain [tcl::mathfunc::min {*}[lmap gate $transfers {expr {20 * log10([sizing::cabs $gate])}}]]
    list $gain [sizing::image_ratio_db [sizing::csub $ip $in] [sizing::csub $qp $qn]]
}

# Phases whose script transfer differs from ngspice by 0.5 dB or 1 degree,
# or by the limits given.
proc transfer_misses {network frequency name {db_limit 0.5} {degree_limit 1}} {
    set spices [spice_transfers $network $frequency $name]
    set misses {}
    foreach name {ip qp in qn} script [script_transfers $network $frequency] spice $spices {
        set db [expr {20 * log10([sizing::cabs $script] / [sizing::cabs $spice])}]
        set degrees [expr {([sizing::carg $script] - [sizing::carg $spice]) * 180 / acos(-1)}]
        set degrees [expr {fmod($degrees + 540.0, 360.0) - 180}]
        if {abs($db) >= $db_limit || abs($degrees) >= $degree_limit} {
            lappend misses [format "%s %.3f dB %.3f deg" $name $db $degrees]
        }
    }
    return $misses
}

proc phasor {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

test sizing-spice-1 {the transfer to each gate matches ngspice at 1.8 GHz} {
    transfer_misses [sizing::network [committed_design]] 1.8e9 ideal
} {}

test sizing-spice-2 {with one last-stage branch mis-sized the transfer matches ngspice at 1.3 GHz} {
    set design [committed_design]
    transfer_misses [sizing::network $design 1.0 [dict get $design fault size]] 1.3e9 fault
} {}

test sizing-spice-3 {the gates carry I = cos(wt), Q = sin(wt) in the ngspice run} {
    set output [run_spice sequence [ideal_deck [sizing::network [committed_design]] 1.8e9]]
    lassign [lmap name {ip qp in qn} {spice_transfer $output $name}] ip qp in qn
    expr {[sizing::image_ratio_db [sizing::csub $ip $in] [sizing::csub $qp $qn]] < -50}
} 1

# wiring in the closed form

proc uneven_network {} {
    set network [sizing::network [reference_design]]
    dict set network shunts [case_shunts sizing_wiring_uneven.txt 4]
    return $network
}

test sizing-spice-4 {with a different shunt on every node the transfer matches ngspice at 1.8 GHz} {
    transfer_misses [uneven_network] 1.8e9 uneven_high
} {}

test sizing-spice-5 {with a different shunt on every node the transfer matches ngspice at 0.9 GHz} {
    transfer_misses [uneven_network] 0.9e9 uneven_low
} {}

# The two solutions agree to about 1e-4 degree. The closer limit also sees
# the 5 fF on line_p, which moves no gate by 0.5 dB or 1 degree.
test sizing-spice-6 {with a different shunt on every node the transfer matches ngspice within 0.01 dB and 0.01 degree} {
    concat [transfer_misses [uneven_network] 1.8e9 uneven_high_close 0.01 0.01] \
        [transfer_misses [uneven_network] 0.9e9 uneven_low_close 0.01 0.01]
} {}

test sizing-spice-7 {uneven wiring raises the closed-form image ratio at 0.9 GHz as far as in ngspice} {
    set network [uneven_network]
    set script [lindex [transfer_figures [script_transfers $network 0.9e9]] 1]
    set spice [lindex [transfer_figures [spice_transfers $network 0.9e9 uneven_image]] 1]
    list [format %.1f $script] [expr {abs($script - $spice) < 0.05}]
} {-33.0 1}

# The script's own path from the wiring file to the gain, against ngspice
# with the test's 10 fF: a wiring counted twice or at half would move the
# loss by more than a dB.
test sizing-spice-8 {10 fF of wiring on every node lowers the gain at 1.8 GHz as in ngspice} {
    set wired [size_wired sizing_wiring_uniform.txt]
    set loss [expr {[dict get [reference_design] figures nominal gain] - [dict get $wired figures nominal gain]}]
    set network [sizing::network [reference_design]]
    set bare [lindex [transfer_figures [spice_transfers $network 1.8e9 bare]] 0]
    dict set network shunts [dict map {node value} [dict get $network shunts] {expr {10e-15}}]
    set spice_loss [expr {$bare - [lindex [transfer_figures [spice_transfers $network 1.8e9 uniform]] 0]}]
    list [format %.2f $loss] [expr {abs($loss - $spice_loss) < 0.01}]
} {1.87 1}

# A different series resistance on every node, lo included, from 0.5 ohm
# to 40 ohm, with the uneven shunts and 200 fF on lo.
proc series_network {} {
    set network [uneven_network]
    dict set network shunts lo_p 200e-15
    dict set network shunts lo_n 190e-15
    set series [dict create]
    set ohms 0.5
    foreach node [concat {lo_p lo_n} [sizing::polyphase_nodes 4]] {
        dict set series $node $ohms
        set ohms [expr {$ohms * 1.25}]
    }
    dict set network series $series
    return $network
}

test sizing-spice-9 {with a series resistance on every node the transfer matches ngspice within 0.05 dB and 0.1 degree} {
    concat [transfer_misses [series_network] 1.8e9 series_high 0.05 0.1] \
        [transfer_misses [series_network] 0.9e9 series_low 0.05 0.1]
} {}

# A resistance counted twice or on the wrong side of a node's shunt would
# move the loss by more than the 0.01 dB allowed.
test sizing-spice-10 {the series resistance lowers the gain at 1.8 GHz by as much as in ngspice} {
    set network [series_network]
    set script [lindex [transfer_figures [script_transfers $network 1.8e9]] 0]
    set spice [lindex [transfer_figures [spice_transfers $network 1.8e9 series_gain]] 0]
    dict set network series {}
    set bare_script [lindex [transfer_figures [script_transfers $network 1.8e9]] 0]
    set bare_spice [lindex [transfer_figures [spice_transfers $network 1.8e9 series_bare]] 0]
    set loss [expr {$bare_script - $script}]
    list [format %.2f $loss] [expr {abs($loss - ($bare_spice - $spice)) < 0.01}]
} {0.20 1}

test sizing-wiring-1 {uneven wiring from the file is refused by the image ratio limit} -body {
    size_wired sizing_wiring_uneven.txt
} -returnCodes error -result {the image ratio with RC x1 is -33.0 dBc at 0.900 GHz, above the limit -45 dBc}

proc case_parasitics {wiring} {
    set input [sizing::read_input [file join $::cases sizing_reference.txt]]
    dict set input stage_resistance_ohm 6
    dict set input gate_resistance_ohm 4
    sizing::node_parasitics $input [sizing::read_wiring [file join $::cases $wiring] 4] \
        [sizing::read_budget_file [file join $::cases budget_reference.txt] 4]
}

# budget_reference.txt gives 10 fF and 1 ohm to every entry
test sizing-wiring-2 {the budget's route share adds to each node's wiring, lo takes both shares} {
    set zero [dict get [case_parasitics sizing_wiring_zero.txt] shunts]
    set uniform [dict get [case_parasitics sizing_wiring_uniform.txt] shunts]
    list [format %.3g [expr {1e15 * [dict get $zero s2_ip]}]] [format %.3g [expr {1e15 * [dict get $uniform s2_ip]}]] \
        [format %.3g [expr {1e15 * [dict get $uniform lo_p]}]] [dict size $uniform]
} {10 20 20 20}

test sizing-wiring-3 {the routes' resistance of the budget goes to lo, the lines, s1 and s2, the input's to s3 and the gates} {
    set series [dict get [case_parasitics sizing_wiring_zero.txt] series]
    lmap net {lo_n line_p s1_qn s2_ip s3_in gate_qp} {dict get $series $net}
} {1 1 1 1 6 4}

test sizing-wiring-4 {the nodes are the stage nets of cells/lo_path.spice} {
    set nets {}
    foreach line [split [read_text [file join $::root cells lo_path.spice]] \n] {
        if {[regexp {^xstage\d+_(res|cap) (.*) vss pp_stage\d+_(res|cap)$} $line -> kind nodes]} {
            lappend nets {*}$nodes
        }
    }
    expr {[lsort -unique $nets] eq [lsort [sizing::polyphase_nodes 4]]}
} 1

# figures

test sizing-image-1 {equal amplitudes with a 2 degree phase error give -35.2 dBc} {
    set i [phasor 1 0]
    set q [phasor 1 -88]
    list [format %.1f [sizing::image_ratio_db $i $q]] [format %.3f [sizing::phase_error_deg $i $q]] \
        [format %.3f [sizing::amplitude_imbalance_db $i $q]]
} {-35.2 2.000 0.000}

test sizing-image-2 {a 1 dB imbalance at exact quadrature gives -24.8 dBc} {
    set i [phasor [expr {pow(10, 1 / 20.0)}] 30]
    set q [phasor 1 -60]
    list [format %.1f [sizing::image_ratio_db $i $q]] [format %.3f [sizing::phase_error_deg $i $q]] \
        [format %.3f [sizing::amplitude_imbalance_db $i $q]]
} {-24.8 0.000 1.000}

test sizing-image-3 {swapping the I and Q probes turns the sign of the image ratio} {
    set i [phasor 1 0]
    set q [phasor 0.9 -85]
    format %.6f [expr {[sizing::image_ratio_db $i $q] + [sizing::image_ratio_db $q $i]}]
} 0.000000

test sizing-image-4 {a negative sequence alone fails} -body {
    sizing::image_ratio_db {1.0 0.0} {0.0 1.0}
} -returnCodes error -result {no positive-sequence signal}

test sizing-worst-1 {the worst value listed first is picked} {
    sizing::worst_in_band {0.9e9 1.3e9 1.8e9} {-40.5 -52.0 -47.25} 0.9e9 1.8e9
} {0.9e9 -40.5}

test sizing-worst-2 {the worst value listed last is picked} {
    sizing::worst_in_band {0.9e9 1.3e9 1.8e9} {-47.25 -52.0 -40.5} 0.9e9 1.8e9
} {1.8e9 -40.5}

test sizing-worst-3 {a worse value outside the band is not picked} {
    sizing::worst_in_band {0.8e9 0.9e9 1.8e9 1.9e9} {-10.0 -47.25 -40.5 -12.0} 0.9e9 1.8e9
} {1.8e9 -40.5}

test sizing-worst-4 {no frequency in band fails} -body {
    sizing::worst_in_band {0.5e9 2.0e9} {-40 -50} 0.9e9 1.8e9
} -returnCodes error -result {no frequency in the band 0.9e9 Hz to 1.8e9 Hz}

test sizing-worst-5 {unequal lists fail} -body {
    sizing::worst_in_band {0.9e9 1.8e9} {-40} 0.9e9 1.8e9
} -returnCodes error -result {2 frequencies for 1 values}

# unit limits

test sizing-unit-1 {a capacitor of two least units is accepted} {
    set value [expr {2 * [sizing::capacitor_value [kit] 2.0]}]
    set units [sizing::capacitor_units [kit] [sizing::read_input $::input_path] "test capacitor" $value]
    list [dict get $units units] [dict get $units side]
} {2 2.0}

test sizing-unit-2 {a capacitor just below two least units is refused} -body {
    set value [expr {0.999 * 2 * [sizing::capacitor_value [kit] 2.0]}]
    sizing::capacitor_units [kit] [sizing::read_input $::input_path] "test capacitor" $value
} -returnCodes error -result {test capacitor of 18.47 fF is below one unit of 2 um (9.25 fF) for each half of its branch}

test sizing-unit-3 {a stage capacitor below one unit of the least side is refused} -body {
    size_case sizing_below_unit.txt
} -returnCodes error -result {stage 4 capacitor of 28.77 fF is below one unit of 2.55 um (14.58 fF) for each half of its branch}

test sizing-unit-4 {a least side below the kit's is refused} -body {
    size_case sizing_side_small.txt
} -returnCodes error -result {capacitor_side_min_um 1.995 um is off the kit's cap_mim_m3_1 sides 2.00 um to 30.0 um}

test sizing-unit-5 {a greatest side above the kit's is refused} -body {
    size_case sizing_side_large.txt
} -returnCodes error -result {capacitor_side_max_um 30.005 um is off the kit's cap_mim_m3_1 sides 2.00 um to 30.0 um}

test sizing-unit-6 {the committed input holds the kit's least and greatest sides} {
    set input [sizing::read_input $::input_path]
    list [dict get $input capacitor_side_min_um] [dict get $input capacitor_side_max_um] \
        [dict get [kit] mim_wmin] [dict get [kit] mim_wmax]
} {2 30 2.00 30.0}

test sizing-unit-7 {a resistor unit just long enough for the body to dominate is accepted} {
    sizing::check_resistor_unit [kit] 1.41 0.72
} {}

test sizing-unit-8 {a resistor unit whose head dominates is refused} -body {
    sizing::check_resistor_unit [kit] 1.41 0.70
} -returnCodes error -result {resistor unit of 1.41 um by 0.7 um is 50 % head; the body must dominate}

test sizing-unit-9 {a resistor width with no kit unit is refused} -body {
    sizing::check_resistor_unit [kit] 1.5 9.2
} -returnCodes error -result {res_high_po has no unit of width 1.5 um in the kit}

test sizing-series-1 {a chain takes the fewest even units no longer than the greatest length} {
    set input [sizing::read_input $::input_path]
    set chain [sizing::series_units [kit] $input "test resistor" 500e3]
    set most [dict get $input bias_resistor_l_max_um]
    set fewer [sizing::resistor_length [kit] 1.41 [expr {500e3 / ([dict get $chain units] - 2)}] 27]
    list [dict get $chain units] [expr {[dict get $chain l] <= $most}] [expr {$fewer > $most}] \
        [expr {abs([dict get $chain value] / 500e3 - 1) < 1e-4}]
} {16 1 1 1}

test sizing-series-2 {a greatest length at the chain's unit length keeps the count} {
    set input [sizing::read_input $::input_path]
    set chain [sizing::series_units [kit] $input "test resistor" 500e3]
    dict set input bias_resistor_l_max_um [dict get $chain l]
    dict get [sizing::series_units [kit] $input "test resistor" 500e3] units
} 16

test sizing-series-3 {a greatest length just under the chain's unit length takes two more units} {
    set input [sizing::read_input $::input_path]
    set chain [sizing::series_units [kit] $input "test resistor" 500e3]
    dict set input bias_resistor_l_max_um [expr {[dict get $chain l] - 0.005}]
    dict get [sizing::series_units [kit] $input "test resistor" 500e3] units
} 18

test sizing-series-4 {a chain whose units would be shorter than the kit's least is refused} -body {
    set input [sizing::read_input $::input_path]
    sizing::series_units [kit] $input "test resistor" 200
} -returnCodes error -match glob -result {resistor unit length * um is below the kit's least length 0.50 um}

test sizing-unit-10 {the bypass capacitor takes units in fours} {
    set bypass [dict get [committed_design] bypass]
    list [expr {[dict get $bypass units] % 4}] [expr {[dict get $bypass side] <= 30}]
} {0 1}

# image ratio limit

test sizing-limit-1 {three stages cannot hold the image ratio} -body {
    size_case sizing_three_stages.txt sizing_wiring_three_stages.txt
} -returnCodes error -result {the image ratio with RC x1 is -40.5 dBc at 0.910 GHz, above the limit -45 dBc}

test sizing-limit-2 {a narrow pole spread cannot hold the image ratio} -body {
    size_case sizing_narrow_spread.txt
} -returnCodes error -result {the image ratio with RC x0.7 is -43.2 dBc at 0.900 GHz, above the limit -45 dBc}

test sizing-limit-3 {a limit just below the worst image ratio is refused} -body {
    size_case sizing_limit_past.txt
} -returnCodes error -result {the image ratio with RC x0.7 is -49.8 dBc at 0.900 GHz, above the limit -49.9 dBc}

test sizing-limit-4 {a limit just above the worst image ratio is accepted} {
    format %.2f [lindex [dict get [size_case sizing_limit_at.txt] figures low image] 1]
} -49.82

test sizing-limit-5 {a fault factor below 2 is refused} -body {
    size_case sizing_fault_factor.txt
} -returnCodes error -result {fault_factor must be at least 2}

test sizing-limit-6 {a gain floor just above the worst closed-form gain is refused} -body {
    size_case sizing_gain_floor_past.txt
} -returnCodes error -result {the gain with RC x0.7 is -8.86 dB at 1.800 GHz, below the floor -8.855 dB}

test sizing-limit-7 {a gain floor just below the worst closed-form gain is accepted} {
    format %.3f [dict get [size_case sizing_gain_floor_at.txt] figures low gain]
} -8.859

# input file

test sizing-input-1 {a missing input fails} -body {
    sizing::read_input [file join $cases sizing_no_such_input.txt]
} -returnCodes error -match glob -result {couldn't open *}

test sizing-input-2 {an unparsed line fails} -body {
    sizing::read_input [file join $cases sizing_unparsed.txt]
} -returnCodes error -match glob -result {unparsed line 9 in *sizing_unparsed.txt: impedance_ratio 2 rising}

test sizing-input-3 {a missing key fails} -body {
    sizing::read_input [file join $cases sizing_missing_key.txt]
} -returnCodes error -match glob -result {key coupling_capacitance_pf is missing from *}

test sizing-input-4 {a word where a number is wanted fails} -body {
    sizing::read_input [file join $cases sizing_word.txt]
} -returnCodes error -match glob -result {source_resistance_ohm on line 23 of * is not a number: fifty}

test sizing-input-5 {a fraction where a whole number is wanted fails} -body {
    sizing::read_input [file join $cases sizing_fraction.txt]
} -returnCodes error -match glob -result {stages on line 7 of * is not a whole number: 4.5}

test sizing-input-6 {an unknown key fails} -body {
    sizing::read_input [file join $cases sizing_unknown_key.txt]
} -returnCodes error -match glob -result {unknown key rc_hot on line 43 of *}

test sizing-input-7 {a key given twice fails} -body {
    sizing::read_input [file join $cases sizing_twice.txt]
} -returnCodes error -match glob -result {key rc_low is given twice in *}

test sizing-input-8 {a negative series resistance is refused} -body {
    size_case sizing_resistance_negative.txt
} -returnCodes error -result {stage_resistance_ohm must not be negative}

test sizing-input-9 {an impedance divisor below 1 is refused} -body {
    size_case sizing_divisor_zero.txt
} -returnCodes error -result {impedance_divisor must be at least 1}

# wiring file

test sizing-wiring-5 {a missing wiring file fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_no_such_file.txt] 4
} -returnCodes error -match glob -result {the wiring file */sizing_wiring_no_such_file.txt is missing}

test sizing-wiring-6 {a node without its key fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_missing_key.txt] 4
} -returnCodes error -match glob -result {key wiring_s2_qn_ff is missing from *}

test sizing-wiring-7 {a key for no node of the design fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_unknown_key.txt] 4
} -returnCodes error -match glob -result {unknown key wiring_s4_ip_ff on line 21 of *}

test sizing-wiring-8 {a node given twice fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_twice.txt] 4
} -returnCodes error -match glob -result {key wiring_s1_in_ff is given twice in *}

test sizing-wiring-9 {a garbled value fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_garbled.txt] 4
} -returnCodes error -match glob -result {wiring_s1_qp_ff on line 7 of * is not a number: 1,5}

test sizing-wiring-10 {a negative value fails} -body {
    sizing::read_wiring [file join $cases sizing_wiring_negative.txt] 4
} -returnCodes error -match glob -result {wiring_gate_in_ff in * is negative: -2.5}

test sizing-wiring-11 {a four-stage wiring file does not fit three stages} -body {
    sizing::read_wiring $::wiring_path 3
} -returnCodes error -match glob -result {unknown key wiring_s3_ip_ff on line * of *}

# branch wiring

test sizing-branch-1 {branch wiring of 30 fF in stage 1 and 10 fF in stage 4 comes off those stages' MIM units} {
    set branched [size_wired sizing_wiring_branch.txt]
    set result {}
    foreach stage [dict get [reference_design] stages] other [dict get $branched stages] wanted {30 0 0 10} {
        set less [expr {1e15 * ([dict get $stage capacitor value] - [dict get $other capacitor value])}]
        lappend result [expr {abs($less - $wanted) < 0.3}]
    }
    return $result
} {1 1 1 1}

test sizing-branch-2 {branch wiring keeps the realised pole of its stage} {
    set branched [size_wired sizing_wiring_branch.txt]
    set result {}
    foreach stage [dict get [reference_design] stages] other [dict get $branched stages] {
        lappend result [expr {abs([dict get $other pole] / [dict get $stage target] - 1) < 0.005}]
    }
    return $result
} {1 1 1 1}

test sizing-branch-3 {the closed form adds the branch wiring to the MIM value of every branch} {
    set branched [size_wired sizing_wiring_branch.txt]
    set stage [lindex [dict get $branched stages] end]
    set network [sizing::network $branched]
    format %.2f [expr {1e15 * ([lindex [dict get $network stages] end 1 2] - [dict get $stage capacitor value])}]
} 10.00

test sizing-branch-4 {branch wiring at the stage's capacitance is refused} -body {
    size_wired sizing_wiring_branch_large.txt
} -returnCodes error -result {the branch wiring of stage 4, 40.00 fF, is not below its capacitance 28.77 fF}

test sizing-branch-5 {negative branch wiring is refused} -body {
    sizing::read_wiring [file join $::cases sizing_wiring_branch_negative.txt] 4
} -returnCodes error -match glob -result {branch_stage2_ff in */sizing_wiring_branch_negative.txt is negative: -1}

# impedance divisor

test sizing-divisor-1 {a divisor of 2 halves every R and doubles every C, and stage 4 becomes two parallel units} {
    set halved [size_case sizing_divisor_two.txt]
    set scaled {}
    foreach stage [dict get [reference_design] stages] other [dict get $halved stages] {
        lappend scaled [expr {abs([dict get $other resistor value] / [dict get $stage resistor value] - 0.5) < 0.001
            && abs([dict get $other capacitor value] / [dict get $stage capacitor value] - 2) < 0.01}]
    }
    set last [dict get [lindex [dict get $halved stages] end] resistor]
    list $scaled [dict get $last units] [dict get $last series]
} {{1 1 1 1} 2 0}

test sizing-divisor-2 {a divisor of 3 divides every stage resistance by 3 within 2 %} {
    set divided [size_case sizing_divisor_three.txt]
    set scaled {}
    foreach stage [dict get [reference_design] stages] other [dict get $divided stages] {
        lappend scaled [expr {abs(3 * [dict get $other resistor value] / [dict get $stage resistor value] - 1) < 0.02}]
    }
    return $scaled
} {1 1 1 1}

# kit constants against ngspice with the kit's models

proc kit_run {} {
    if {![info exists ::sizing_kit_run]} {
        set input [sizing::read_input $::input_path]
        set last [lindex [dict get [committed_design] stages] end]
        set first [lindex [dict get [committed_design] stages] 0]
        set ::sizing_kit_units [list \
            [dict get $input resistor_w_um] [dict get $input resistor_l_um] [dict get $last resistor l] \
            [dict get $first capacitor side] [dict get $last capacitor side]]
        lassign $::sizing_kit_units w long short large small
        set fingers {}
        for {set k 1} {$k <= [dict get $input mixer_fingers]} {incr k} {
            lappend fingers "xgate$k 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=[dict get $input mixer_finger_width_um] l=[dict get $input mixer_length_um]"
        }
        set deck [join [list "* kit constants" \
            ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
            ".option temp=[dict get $input temperature_c]" \
            "xlong long 0 0 sky130_fd_pr__res_high_po w=$w l=$long" \
            "vlong long 0 dc 0.1" \
            "xshort short 0 0 sky130_fd_pr__res_high_po w=$w l=$short" \
            "vshort short 0 dc 0.1" \
            "xlarge large 0 sky130_fd_pr__cap_mim_m3_1 w=$large l=$large" \
            "vlarge large 0 dc 0 ac 1" \
            "xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=$small l=$small" \
            "vsmall small 0 dc 0 ac 1" \
            {*}$fingers \
            "xbias bias 0 0 sky130_fd_pr__res_high_po w=[dict get $input bias_resistor_w_um] l=[dict get [committed_design] feed l]" \
            "vbias bias 0 dc 0.1" \
            "vgate gate 0 dc [dict get $input mixer_gate_voltage] ac 1" \
            ".control" "op" \
            "let r_long = 0.1 / (-i(vlong))" "let r_short = 0.1 / (-i(vshort))" \
            "let r_bias = 0.1 / (-i(vbias))" \
            {echo "resistance_long $&r_long"} {echo "resistance_short $&r_short"} \
            {echo "resistance_bias $&r_bias"} \
            "ac lin 1 1e6 1e6" \
            "let c_large = imag(-i(vlarge)) / (2 * pi * 1e6)" \
            "let c_small = imag(-i(vsmall)) / (2 * pi * 1e6)" \
            "let c_gate = imag(-i(vgate)) / (2 * pi * 1e6)" \
            {echo "capacitance_large $&c_large"} {echo "capacitance_small $&c_small"} \
            {echo "capacitance_gate $&c_gate"} \
            ".endc" ".end"] \n]
        set ::sizing_kit_run [run_spice kit $deck\n]
    }
    return $::sizing_kit_run
}

# Empty when the script's value is within a fraction of ngspice's.
proc kit_compare {what script spice tolerance} {
    if {abs($script / $spice - 1) < $tolerance} {
        return {}
    }
    format "%s: script %.4g, ngspice %.4g" $what $script $spice
}

test sizing-kit-1 {res_high_po units from the kit's model match ngspice within 1 %} {
    set output [kit_run]
    lassign $::sizing_kit_units w long short
    set temperature [dict get [sizing::read_input $::input_path] temperature_c]
    concat [kit_compare "l $long" [sizing::resistor_value [kit] $w $long $temperature] \
            [spice_value $output resistance_long] 0.01] \
        [kit_compare "l $short" [sizing::resistor_value [kit] $w $short $temperature] \
            [spice_value $output resistance_short] 0.01]
} {}

test sizing-kit-4 {the feed resistor's unit from the kit's model matches ngspice within 1 %} {
    set input [sizing::read_input $::input_path]
    set feed [dict get [committed_design] feed]
    kit_compare "l [dict get $feed l]" \
        [sizing::resistor_value [kit] [dict get $feed w] [dict get $feed l] [dict get $input temperature_c]] \
        [spice_value [kit_run] resistance_bias] 0.01
} {}

test sizing-kit-2 {cap_mim_m3_1 units from the kit's model match ngspice within 1 %} {
    set output [kit_run]
    lassign $::sizing_kit_units w long short large small
    concat [kit_compare "side $large" [sizing::capacitor_value [kit] $large] \
            [spice_value $output capacitance_large] 0.01] \
        [kit_compare "side $small" [sizing::capacitor_value [kit] $small] \
            [spice_value $output capacitance_small] 0.01]
} {}

test sizing-kit-3 {the input's mixer gate capacitance matches ngspice within 5 %} {
    set input [sizing::read_input $::input_path]
    set script [expr {1e-15 * [dict get $input mixer_gate_capacitance_ff_per_um] * [sizing::mixer_width $input]}]
    kit_compare Cgg $script [spice_value [kit_run] capacitance_gate] 0.05
} {}

# generated files

test sizing-files-1 {the committed lib/params.tcl is the one the script writes now} {
    set text [sizing::params_tcl [committed_design] [sizing::read_input $::input_path] {lib/sizing_input.txt lib/sizing_wiring.txt lib/path_budget.txt}]
    expr {$text eq [read_text [file join $::root lib params.tcl]]}
} 1

test sizing-files-2 {the committed cells/params.spice is the one the script writes now} {
    set text [sizing::params_spice [committed_design] [sizing::read_input $::input_path] {lib/sizing_input.txt lib/sizing_wiring.txt lib/path_budget.txt}]
    expr {$text eq [read_text [file join $::root cells params.spice]]}
} 1

test sizing-files-3 {both files name the script and its three sources in their first line and hold the same values} {
    set tcl [split [read_text [file join $::root lib params.tcl]] \n]
    set spice [split [read_text [file join $::root cells params.spice]] \n]
    set from_tcl [dict create]
    foreach line $tcl {
        if {[regexp {^dict set lepus::params (\S+) (\S+)$} $line -> name value]} {
            dict set from_tcl $name $value
        }
    }
    set from_spice [dict create]
    foreach line $spice {
        if {[regexp {^\.param (\S+) = (\S+)$} $line -> name value]} {
            dict set from_spice $name $value
        }
    }
    set first "Generated by lib/sizing.tcl from lib/sizing_input.txt, lib/sizing_wiring.txt, lib/path_budget.txt and *"
    list [string match "# $first" [lindex $tcl 0]] [string match "\\* $first" [lindex $spice 0]] \
        [expr {[dict size $from_tcl] > 0 && $from_tcl eq $from_spice}]
} {1 1 1}

# the script's command line

# The script run on the committed input and a wiring file, writing into its
# own folder: the exit status, its output and the folder.
proc run_sizing {name wiring {budget ""}} {
    set folder [file join $::scratch sizing $name]
    file mkdir $folder
    set status [catch {exec tclsh [file join $::root lib sizing.tcl] [file join $::cases sizing_reference.txt] \
        [file join $folder params.tcl] [file join $folder params.spice] $wiring {*}$budget} output]
    list $status $output $folder
}

# budget_reference.txt adds 10 fF of routes to every node and gives lo
# 20 fF
test sizing-script-1 {the fourth and fifth arguments name the wiring and budget files, and the written files name them as sources} {
    lassign [run_sizing wired [file join $::cases sizing_wiring_zero.txt] [file join $::cases budget_reference.txt]] status output folder
    list $status [lindex [split [read_text [file join $folder params.tcl]] \n] 0] \
        [regexp -line {^wiring to ground 10.00 fF to 20.00 fF a node} $output]
} {0 {# Generated by lib/sizing.tcl from tests/cases/sizing_reference.txt, tests/cases/sizing_wiring_zero.txt, tests/cases/budget_reference.txt and the kit's models; do not edit.} 1}

test sizing-script-5 {a missing budget file stops the script with its name and writes nothing} {
    lassign [run_sizing unbudgeted [file join $::cases sizing_wiring_zero.txt] [file join $::cases budget_no_such_file.txt]] status output folder
    list $status [string match "sizing: the budget file */budget_no_such_file.txt is missing" $output] \
        [file exists [file join $folder params.tcl]]
} {1 1 0}

test sizing-script-3 {the report option gives the gain of a node file below the floor without refusing it} {
    set status [catch {exec tclsh [file join $::root lib sizing.tcl] -report [file join $::cases sizing_nodes_heavy.txt]} output]
    list $status [regexp -line {^x1 +(-1[5-9]\.\d\d) } $output] [string match "*no floor is applied" $output]
} {0 1 1}

test sizing-script-4 {a node file without one of its nets stops the report} {
    set status [catch {exec tclsh [file join $::root lib sizing.tcl] -report [file join $::cases sizing_nodes_missing.txt]} output]
    list $status [string match "sizing: key node_gate_qn_r_ohm is missing from *" $output]
} {1 1}

test sizing-script-2 {a missing wiring file stops the script with its name and writes nothing} {
    lassign [run_sizing unwired [file join $::cases sizing_wiring_no_such_file.txt]] status output folder
    list $status [string match "sizing: the wiring file */sizing_wiring_no_such_file.txt is missing" $output] \
        [file exists [file join $folder params.tcl]]
} {1 1 0}

cleanupTests
