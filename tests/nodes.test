package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set cases [file join $::root tests cases]

namespace eval role_study {
    source [file join $::root benches role_study.tcl]
}

proc case_netlist {name} {
    role_study::parse_subcircuit [read_text [file join $::cases $name]] 1
}

# s1_ip's resistance between its devices, against the hand figure
proc series_error {name expected} {
    set ohms [role_study::net_resistance [case_netlist $name] s1_ip 4]
    expr {abs($ohms / $expected - 1) < 1e-3 ? "within" : "$ohms ohm, not $expected"}
}

# 0.1 pF a unit, so that the spine's reactance leaves the real part alone
proc unit_capacitance {parameters} {
    return 1e-13
}

proc spine_resistance {name} {
    role_study::port_resistance [case_netlist $name] P_A 1.8e9 unit_capacitance
}

test nodes-series-1 {two pieces in series add} {
    series_error nodes_series.spice 9.75
} within

test nodes-series-2 {two pieces in parallel combine} {
    series_error nodes_parallel.spice 2.0
} within

test nodes-series-3 {three terminals on the upstream side are joined} {
    series_error nodes_three.spice [expr {1.5 + 1.0 / (1.0 / 2 + 1.0 / 4 + 1.0 / 8)}]
} within

test nodes-series-4 {a net that touches no device downstream fails} -body {
    role_study::net_resistance [case_netlist nodes_no_downstream.spice] s1_ip 4
} -returnCodes error -result {net s1_ip touches no device downstream}

test nodes-series-5 {a garbled resistor line fails} -body {
    case_netlist nodes_garbled.spice
} -returnCodes error -result {unparsed resistor on line 5: R1 s1_ip__a s1_ip__b 2,5}

test nodes-series-6 {with the pieces of a placed cell shorted only the route's resistance stays} {
    set places [dict create s1_ip__a {cell stage1_res} s1_ip__b {cell stage1_res} s1_ip__c ""]
    format %.4f [role_study::net_resistance [case_netlist nodes_series.spice] s1_ip 4 $places]
} 7.2500

# A spine of N equal units fed at one end, r a segment, loses r (N + 1)
# (2N + 1) / (6N) when each unit takes its share of the current.
test nodes-spine-1 {one unit on a spine reads the segment's resistance} {
    set ohms [spine_resistance nodes_spine_1.spice]
    expr {abs($ohms - 1.0) < 0.01}
} 1

test nodes-spine-2 {six units fed at one end read r (N + 1)(2N + 1) / (6N)} {
    set ohms [spine_resistance nodes_spine_6.spice]
    list [format %.3f $ohms] [expr {abs($ohms / (7.0 * 13 / 36) - 1) < 0.01}]
} {2.528 1}

# Fed between the third and fourth units through half a segment each way,
# each half carries half the current: 2 (0.5/4 + 1/9 + 1/36) ohm.
test nodes-spine-3 {six units fed at the middle read the lower figure} {
    set middle [spine_resistance nodes_spine_6_middle.spice]
    list [expr {abs($middle / (2 * (0.125 + 1.0 / 9 + 1.0 / 36)) - 1) < 0.01}] \
        [expr {$middle < [spine_resistance nodes_spine_6.spice]}]
} {1 1}

test nodes-spine-4 {a port that reaches no capacitor fails} -body {
    role_study::port_resistance [case_netlist nodes_series.spice] s1_ip 1.8e9 unit_capacitance
} -returnCodes error -result {port s1_ip of nodes_series reaches a sky130_fd_pr__res_high_po_1p41}

# budget and costs

proc case_budget {name} {
    role_study::sizing::read_budget [read_text [file join $::cases $name]] 4
}

# group figures of 10 fF and 1 ohm everywhere, with the changes given as
# {group name value}
proc figures_with {changes} {
    set figures [dict create]
    foreach group {lo lines s1 s2 s3 gates} {
        dict set figures $group [dict create c_cells 10e-15 c_routes 10e-15 r_cells 1.0 r_routes 1.0]
    }
    foreach change $changes {
        lassign $change group name value
        dict set figures $group $name $value
    }
    return $figures
}

proc cost_sum {budget changes} {
    format %.4f [lindex [role_study::budget_costs $budget [figures_with $changes]] 1]
}

test nodes-cost-1 {unequal excesses add to one sum in either order} {
    set budget [case_budget budget_reference.txt]
    set one [cost_sum $budget {{gates c_routes 15e-15} {s1 r_routes 4.0}}]
    set other [cost_sum $budget {{s1 r_routes 4.0} {gates c_routes 15e-15}}]
    set entries [dict get $budget entries]
    dict set budget entries [dict create {*}[lreverse [concat {*}[lmap {key value} $entries {list $value $key}]]]]
    list $one $other [cost_sum $budget {{gates c_routes 15e-15} {s1 r_routes 4.0}}]
} {0.0800 0.0800 0.0800}

test nodes-cost-2 {a figure within its budget costs nothing} {
    cost_sum [case_budget budget_reference.txt] {{gates c_routes 5e-15} {s1 r_routes 0.5}}
} 0.0000

test nodes-cost-3 {a sum just over the reserve is a miss, one just under is not} {
    set budget [case_budget budget_reference.txt]
    set over [lindex [role_study::budget_costs $budget [figures_with {{s3 c_cells 40.01e-15}}]] 1]
    set under [lindex [role_study::budget_costs $budget [figures_with {{s3 c_cells 39.99e-15}}]] 1]
    list [role_study::budget_missed $budget $over] [role_study::budget_missed $budget $under]
} {1 0}

# the verdict of one budget row of the table
proc row_verdict {budget changes group share kind} {
    foreach line [split [role_study::budget_rows $budget [figures_with $changes]] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lrange $cells 0 2] eq [list $group $share $kind]} {
            return [lindex $cells 5]
        }
    }
    error "no row $group $share $kind"
}

test nodes-cost-7 {the cells' share on s3 just over its budget reads over, just under reads within} {
    set budget [case_budget budget_reference.txt]
    list [row_verdict $budget {{s3 c_cells 10.01e-15}} s3 cells c] [row_verdict $budget {{s3 c_cells 9.99e-15}} s3 cells c]
} {over within}

test nodes-cost-8 {the cells' share on the gates just over its budget reads over, just under reads within} {
    set budget [case_budget budget_reference.txt]
    list [row_verdict $budget {{gates c_cells 10.01e-15}} gates cells c] [row_verdict $budget {{gates c_cells 9.99e-15}} gates cells c]
} {over within}

test nodes-cost-9 {a row's verdict follows its own figure, not its neighbour's, in either order} {
    set budget [case_budget budget_reference.txt]
    set one {{s3 c_cells 12e-15} {gates c_cells 8e-15}}
    set other {{gates c_cells 8e-15} {s3 c_cells 12e-15}}
    list [row_verdict $budget $one s3 cells c] [row_verdict $budget $one gates cells c] \
        [row_verdict $budget $other s3 cells c] [row_verdict $budget $other gates cells c]
} {over within over within}

test nodes-cost-4 {an entry without a sensitivity fails} -body {
    case_budget budget_no_sensitivity.txt
} -returnCodes error -result {unparsed budget on line 22: budget s2 routes r 1}

test nodes-cost-5 {a group left out of the budget fails} -body {
    case_budget budget_missing_entry.txt
} -returnCodes error -result {the budget gives no value and sensitivity for gates cells c}

test nodes-cost-6 {the committed budget names every entry} {
    dict size [dict get [role_study::sizing::read_budget_file [file join $::root lib path_budget.txt] 4] entries]
} 20

# scaling

test nodes-scale-1 {an unknown group is refused} -body {
    role_study::parse_scales {gate:c:0.5} 4
} -returnCodes error -result {unknown group gate in gate:c:0.5; the groups are lo, lines, s1, s2, s3, gates, all, coupling}

test nodes-scale-2 {an unknown kind is refused} -body {
    role_study::parse_scales {gates:l:0.5} 4
} -returnCodes error -result {unknown kind l in gates:l:0.5; the kinds are c and r}

test nodes-scale-3 {a negative factor is refused} -body {
    role_study::parse_scales {lines:r:-0.5} 4
} -returnCodes error -result {the factor of lines:r:-0.5 is no number of 0 or more}

test nodes-scale-4 {an unknown share is refused} -body {
    role_study::parse_scales {lines.wires:r:0.5} 4
} -returnCodes error -result {unknown share wires in lines.wires:r:0.5; the shares are cells and routes}

test nodes-scale-5 {factors on one entry multiply, and all and a missing share expand} {
    set factors [role_study::parse_scales {all.routes:c:0.5 gates:c:0.5 s1:r:0} 4]
    list [dict get $factors {gates routes c}] [dict get $factors {gates cells c}] [dict get $factors {lo routes c}] \
        [dict get $factors {s1 other r}] [dict exists $factors {s2 cells r}]
} {0.25 0.5 0.5 0.0 0}

# s1_ip of nodes_series with one capacitor to vss, the cells holding 0.4 fF
# of its 1 fF; a factor of 0 on a resistor joins its pieces.
test nodes-scale-6 {the routes' share of a node's capacitance scales, a zero resistor joins its pieces} {
    set text [read_text [file join $::cases nodes_series.spice]]
    set places [dict create s1_ip__a "" s1_ip__b "" s1_ip__c ""]
    set shares [dict create]
    foreach net [concat {*}[dict values [role_study::sizing::node_groups 4]]] {
        dict set shares $net {0 0}
    }
    dict set shares s1_ip {0.4e-15 0.6e-15}
    set factors [role_study::parse_scales {s1.routes:c:0.5 s1.routes:r:0} 4]
    set scaled [role_study::parse_subcircuit [role_study::scale_netlist $text $factors $places $shares 4 0.0] 1]
    list [dict get $scaled resistors] [dict get $scaled capacitors]
} {{} {{s1_ip__a vss 7e-16}}}

test nodes-scale-7 {a factor of 1 leaves the netlist as it was} {
    set text [read_text [file join $::cases nodes_series.spice]]
    set places [dict create s1_ip__a "" s1_ip__b "" s1_ip__c ""]
    set shares [dict create]
    foreach net [concat {*}[dict values [role_study::sizing::node_groups 4]]] {
        dict set shares $net {0.5e-15 0.5e-15}
    }
    set scaled [role_study::scale_netlist $text [role_study::parse_scales {all:c:1 all:r:1} 4] $places $shares 4 0.0]
    expr {$scaled eq $text}
} 1

# places of the pieces

proc case_boxes {name} {
    role_study::placed_boxes [read_text [file join $::cases $name]]
}

test nodes-place-1 {a piece in a capacitor cell's box, one outside every box, and a net's own piece} {
    set positions [role_study::read_positions [read_text [file join $::cases nodes_positions.res.ext]]]
    set boxes [case_boxes nodes_boxes.mag]
    lmap piece {s1_ip__a_10_20n0 s1_ip__a_10_20t1 s1_ip} {role_study::piece_place $piece $positions $boxes}
} {{capacitor stage1_cap} {} {}}

test nodes-place-2 {a placed cell's box goes through its transform} {
    dict get [case_boxes nodes_boxes.mag] stage1_cap
} {pp_stage1_cap 600 0 1000 300}

test nodes-place-3 {a piece without a position fails} -body {
    role_study::piece_place s1_ip__a_99_1t4 [role_study::read_positions [read_text [file join $::cases nodes_positions.res.ext]]] \
        [case_boxes nodes_boxes.mag]
} -returnCodes error -result {piece s1_ip__a_99_1t4 has no position in the resistance network file}

test nodes-place-4 {a garbled node position fails} -body {
    role_study::read_positions [read_text [file join $::cases nodes_positions_garbled.res.ext]]
} -returnCodes error -result {unparsed rnode on line 3: rnode "a_10_20.n0" 0 3.5 x200 200 0}

test nodes-place-5 {an arrayed use fails, because the study places no array} -body {
    case_boxes nodes_array.mag
} -returnCodes error -result {arrayed use on line 6, which the study does not place: array 0 1 400 0 0 300}

test nodes-series-7 {a mixer gate is downstream of a gate net} {
    format %.4f [role_study::net_resistance [case_netlist nodes_gate.spice] gate_ip 4]
} 4.5000

test nodes-series-8 {a net that touches no device upstream fails} -body {
    role_study::net_resistance [case_netlist nodes_no_upstream.spice] s1_ip 4
} -returnCodes error -result {net s1_ip touches no device upstream}

# (s + dw)^2 doubles: sqrt(2) (10 + 0.5) - 0.5 um
test nodes-scale-8 {the coupling capacitors' units take the side of the scaled value, and no other unit moves} {
    set text [read_text [file join $::cases nodes_coupling.spice]]
    set shares [dict create]
    foreach net [concat {*}[dict values [role_study::sizing::node_groups 4]]] {
        dict set shares $net {0 0}
    }
    set scaled [role_study::scale_netlist $text [role_study::parse_scales {coupling:value:2} 4] {} $shares 4 0.5]
    regexp -all -inline -line {^X\d .* l=\S+ w=\S+$} $scaled
} {{X1 line_p lo_p sky130_fd_pr__cap_mim_m3_1 l=14.3492 w=14.3492} {X2 s1_qn line_p sky130_fd_pr__cap_mim_m3_1 l=10 w=10}}

# reusing the study's extractions

proc with_study_folders {folder script} {
    set saved [list $role_study::extracted_folder $role_study::logs_folder $role_study::rc_folder]
    set role_study::extracted_folder [file join $folder extracted]
    set role_study::logs_folder [file join $folder logs]
    set role_study::rc_folder [file join $folder rc]
    set status [catch {uplevel 1 $script} result]
    lassign $saved role_study::extracted_folder role_study::logs_folder role_study::rc_folder
    return -code $status $result
}

test nodes-reuse-1 {reuse without the study's extractions fails} -body {
    with_study_folders [file join $::scratch nodes_reuse_none] {
        role_study::node_extractions [config_cells signoff/lo_tile.toml] 1
    }
} -returnCodes error -match glob -result {no resistance network */logs/cells/lo_path/rc/flat.res.ext from the extraction of lo_path}

test nodes-reuse-2 {reuse of extractions older than the layouts fails} -body {
    set folder [file join $::scratch nodes_reuse_old]
    file delete -force $folder
    set cells [config_cells signoff/lo_tile.toml]
    set paths [list [file join $folder logs cells lo_path rc flat.res.ext]]
    foreach cell [list {*}$cells lo_path] {
        lappend paths [file join $folder extracted $cell.spice]
    }
    foreach cell [with_study_folders $folder {role_study::path_capacitors $cells}] {
        lappend paths [file join $folder rc netlists $cell.spice]
    }
    foreach path $paths {
        write_text $path ""
        file mtime $path 0
    }
    with_study_folders $folder {
        role_study::node_extractions $cells 1
    }
} -returnCodes error -match glob -result {*/logs/cells/lo_path/rc/flat.res.ext is older than the layouts; run the study without -reuse}

# sensitivities of the budget

source [file join $::root benches path_budget.tcl]

test nodes-sensitivity-1 {a loss of 0.0331 dB over a growth of 0.2 of 10 fF is 0.01655 dB per fF} {
    format %.5f [path_budget::sensitivity -13.6669 -13.7 1.2 10.0 "gates routes c"]
} 0.01655

test nodes-sensitivity-2 {an entry whose growth raises the gain reads a negative sensitivity} {
    expr {[path_budget::sensitivity -13.6669 -13.6600 1.2 10.0 "lo cells c"] < 0}
} 1

test nodes-sensitivity-3 {an entry without a figure fails} -body {
    path_budget::sensitivity -13.6669 -13.6669 1.2 0.0 "lo routes c"
} -returnCodes error -result {the point gives lo routes c no figure to grow}

cleanupTests
