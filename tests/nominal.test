package require tcltest
namespace import -force tcltest::*

set cases [file join $::root tests cases]

namespace eval nominal {
    source [file join $::root benches check_nominal.tcl]
}

proc nominal_case {name {netlist schematic}} {
    set figure [nominal::nominal_figure [file join $::cases $name] $netlist]
    lassign [nominal::nominal_deviation $figure] deviation within
    list [format %.3f $deviation] $within
}

test nominal-1 {a level 0.11 % from the nominal fails} {
    nominal_case nominal_past.csv
} {0.110 0}

test nominal-2 {a level 0.09 % from the nominal passes} {
    nominal_case nominal_within.csv
} {0.090 1}

test nominal-3 {the figure of the netlist asked is taken} {
    list [nominal_case nominal_two_netlists.csv schematic] [nominal_case nominal_two_netlists.csv extracted]
} {{0.090 1} {0.250 0}}

test nominal-4 {a missing report fails} -body {
    nominal_case no_such_values.csv
} -returnCodes error -match glob -result {couldn't open *}

test nominal-5 {a garbled value fails} -body {
    nominal_case nominal_garbled.csv
} -returnCodes error -match glob -result {unparsed gate_bias value "0.1O" at tt temp=27 vdd=1.2 in *}

test nominal-6 {a report without the nominal condition fails} -body {
    nominal_case nominal_no_corner.csv
} -returnCodes error -match glob -result {no gate_bias value at tt temp=27 vdd=1.2 on the schematic netlist in *}

test nominal-7 {a report without the gate_bias row fails} -body {
    nominal_case nominal_no_row.csv
} -returnCodes error -match glob -result {no gate_bias value at *}

test nominal-8 {a figure below the tolerance it includes fails} -body {
    nominal::nominal_deviation 0.05
} -returnCodes error -result {the gate_bias figure 0.05 % is below the tolerance it includes}

test nominal-9 {the script exits non-zero and says why past the tolerance} -body {
    exec tclsh [file join $::root benches check_nominal.tcl] [file join $::cases nominal_past.csv]
} -returnCodes error -match glob -result {check_nominal: the schematic gate level at tt temp=27 vdd=1.2 is 0.1100 % from the stored nominal, more than 0.1 %*}

test nominal-10 {the script passes within the tolerance} {
    exec tclsh [file join $::root benches check_nominal.tcl] [file join $::cases nominal_within.csv]
} {check_nominal: the schematic gate level at tt temp=27 vdd=1.2 is 0.0900 % from the stored nominal}

cleanupTests
