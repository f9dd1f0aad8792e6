package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

source [file join $::root benches cell_wiring.tcl]

proc unit_capacitance {parameters} {
    return 1e-13
}

proc case_wiring {name} {
    cell_wiring::measure [read_text [file join $::root tests cases $name]] 1.8e9 unit_capacitance
}

# ports as {port fF ohm}, rounded
proc rounded_rows {rows} {
    lmap row $rows {
        lassign $row port farads ohms
        list $port [format %.2f [expr {$farads * 1e15}]] [if {$ohms eq ""} {string cat -} {format %.2f $ohms}]
    }
}

# A lead of R to a unit of Cu, with Cp at the port to ground and to the
# other nets, reads R (Cu / (Cu + Cp))^2 when both are far below the
# lead's reactance: 2 (101 / 113.5)^2 = 1.584 ohm for P_A and
# 3 (100 / 106.25)^2 = 2.657 ohm for P_B.
test cell_wiring-measure-1 {each port's capacitance to B sums its pieces, and a lead reads as the hand figure} {
    rounded_rows [lindex [case_wiring cell_wiring_two_groups.spice] 0]
} {{P_A 4.00 1.58} {N_A 0.00 0.00} {P_B 6.00 2.66} {N_B 0.00 0.00}}

test cell_wiring-measure-2 {the largest coupling between groups is picked over a larger one within a group} {
    set largest [cell_wiring::between_groups [lindex [case_wiring cell_wiring_two_groups.spice] 1]]
    list [lindex $largest 0] [format %.2f [expr {[lindex $largest 1] * 1e15}]]
} {{N_B P_A} 0.50}

test cell_wiring-measure-3 {the pick of the largest between groups does not follow the input order} {
    set one {{{N_A P_B} 0.25e-15} {{N_B P_A} 0.5e-15}}
    set other {{{N_B P_A} 0.5e-15} {{N_A P_B} 0.25e-15}}
    list [lindex [cell_wiring::between_groups [lsort -real -decreasing -index 1 $one]] 0] \
        [lindex [cell_wiring::between_groups [lsort -real -decreasing -index 1 $other]] 0]
} {{N_B P_A} {N_B P_A}}

test cell_wiring-measure-4 {a garbled capacitor line fails} -body {
    case_wiring cell_wiring_garbled.spice
} -returnCodes error -match glob -result *

test cell_wiring-arguments-1 {options, rules and a name are parsed apart} {
    cell_wiring::parse_arguments {pp_stage4_cap -paired 0 -rule shielded_track_space=1500 -name trial}
} {pp_stage4_cap {-paired 0} {shielded_track_space 1500} trial}

test cell_wiring-arguments-2 {a rule that is not NAME=NM fails} -body {
    cell_wiring::parse_arguments {pp_stage4_cap -rule shielded_track_space=1.5um}
} -returnCodes error -result {-rule shielded_track_space=1.5um is not NAME=NM}

test cell_wiring-arguments-3 {an option without its value fails} -body {
    cell_wiring::parse_arguments {pp_stage4_cap -paired}
} -returnCodes error -match glob -result {usage: *}

test cell_wiring-arguments-4 {a missing role fails} -body {
    cell_wiring::parse_arguments {-paired 0}
} -returnCodes error -match glob -result {usage: *}

cleanupTests
