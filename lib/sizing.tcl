variable sizing_keys {
    band_low_ghz band_high_ghz frequency_points stages pole_spread impedance_ratio impedance_divisor
    resistor_w_um resistor_l_um temperature_c
    capacitor_side_min_um capacitor_side_max_um
    source_resistance_ohm coupling_capacitance_pf
    mixer_finger_width_um mixer_fingers mixer_length_um mixer_gates_per_phase mixer_gate_voltage
    mixer_gate_capacitance_ff_per_um stage_resistance_ohm gate_resistance_ohm
    rc_low rc_high image_ratio_limit_dbc gain_min_db
    fault_image_ratio_dbc fault_factor
    bias_unit_w_um bias_unit_l_um bias_reference_units bias_source_units gate_bias_nominal_v
    baseband_capacitance_pf decoupling_capacitance_pf bypass_capacitance_pf
    isolation_resistance_kohm feed_resistance_kohm bias_resistor_w_um bias_resistor_l_max_um
}
variable sizing_integer_keys {
    frequency_points stages impedance_divisor mixer_fingers mixer_gates_per_phase
    bias_reference_units bias_source_units
}

# The lines of a text that are neither empty nor comments, each as
# {number line fields}.
proc content_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend result [list $number $line [regexp -all -inline {\S+} $line]]
    }
    return $result
}

# One key and one number a line, every key of keys exactly once.
proc read_numbers {path keys {integer_keys {}}} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach entry [content_lines $text] {
        lassign $entry number line fields
        if {[llength $fields] != 2} {
            error "unparsed line $number in $path: $line"
        }
        lassign $fields key value
        if {$key ni $keys} {
            error "unknown key $key on line $number of $path"
        }
        if {[dict exists $values $key]} {
            error "key $key is given twice in $path"
        }
        if {$key in $integer_keys} {
            if {![string is integer -strict $value]} {
                error "$key on line $number of $path is not a whole number: $value"
            }
        } elseif {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$key on line $number of $path is not a number: $value"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "key $key is missing from $path"
        }
    }
    return $values
}

proc read_input {path} {
    variable sizing_keys
    variable sizing_integer_keys
    read_numbers $path $sizing_keys $sizing_integer_keys
}

# polyphase nodes, named as in cells/lo_path.spice

proc stage_outputs {stage stages} {
    set prefix [expr {$stage == $stages ? "gate" : "s$stage"}]
    lmap phase {ip qp in qn} {string cat $prefix _ $phase}
}

proc polyphase_nodes {stages} {
    set nodes {line_p line_n}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend nodes {*}[stage_outputs $stage $stages]
    }
    return $nodes
}

# The groups of nodes that the per-node budget names, each with its nets:
# lo, the two lines, the outputs of every stage but the last, and the gates.
proc node_groups {stages} {
    set groups [dict create lo {lo_p lo_n} lines {line_p line_n}]
    for {set stage 1} {$stage < $stages} {incr stage} {
        dict set groups s$stage [stage_outputs $stage $stages]
    }
    dict set groups gates [stage_outputs $stages $stages]
    return $groups
}

# The entries that the budget judges, {group share kind}: ground
# capacitance (c) in both shares of every group, series resistance (r) in
# both shares of every group but the last two, where a femtofarad costs
# far more than an ohm (review R28).
proc budget_keys {stages} {
    set keys {}
    set groups [dict keys [node_groups $stages]]
    foreach group $groups {
        foreach share {cells routes} {
            lappend keys [list $group $share c]
        }
    }
    foreach group [lrange $groups 0 end-2] {
        foreach share {cells routes} {
            lappend keys [list $group $share r]
        }
    }
    return $keys
}

# The per-node budget of lib/path_budget.txt: "reserve DB" and one line
# "budget GROUP SHARE KIND VALUE SENSITIVITY" for every entry of
# budget_keys, the value in fF or ohm per net and the sensitivity in dB of
# gain per fF or per ohm. Returns a dict of reserve and entries, from
# {group share kind} to {value sensitivity}.
proc read_budget {text stages} {
    set budget [dict create reserve "" entries [dict create]]
    set keys [budget_keys $stages]
    foreach entry [content_lines $text] {
        lassign $entry number line fields
        switch -- [lindex $fields 0] {
            reserve {
                if {[llength $fields] != 2 || ![budget_number [lindex $fields 1]]} {
                    error "unparsed reserve on line $number: $line"
                }
                if {[dict get $budget reserve] ne ""} {
                    error "a second reserve on line $number"
                }
                dict set budget reserve [lindex $fields 1]
            }
            budget {
                lassign $fields word group share kind value sensitivity
                if {[llength $fields] != 6 || ![budget_number $value] || ![budget_number $sensitivity]} {
                    error "unparsed budget on line $number: $line"
                }
                set key [list $group $share $kind]
                if {$key ni $keys} {
                    error "line $number names no budget entry: $line"
                }
                if {[dict exists $budget entries $key]} {
                    error "a second budget of $group $share $kind on line $number"
                }
                dict set budget entries $key [list $value $sensitivity]
            }
            default {
                error "unparsed line $number: $line"
            }
        }
    }
    if {[dict get $budget reserve] eq ""} {
        error "the budget gives no reserve"
    }
    foreach key $keys {
        if {![dict exists $budget entries $key]} {
            error "the budget gives no value and sensitivity for [join $key { }]"
        }
    }
    return $budget
}

proc budget_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite && $value >= 0}
}

proc read_budget_file {path stages} {
    if {![file exists $path]} {
        error "the budget file $path is missing"
    }
    if {[catch {read_budget [kit_text $path] $stages} budget]} {
        error "$path: $budget"
    }
    return $budget
}

# Wiring capacitance to ground (fF) of every node of a design of the given
# stage count, by node name, and the wiring capacitance in parallel with each
# stage's branch capacitor (fF), as branch_stageK.
proc read_wiring {path stages} {
    if {![file exists $path]} {
        error "the wiring file $path is missing"
    }
    set nodes [polyphase_nodes $stages]
    set names [lmap node $nodes {string cat wiring_ $node _ff}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend nodes branch_stage$stage
        lappend names branch_stage${stage}_ff
    }
    set values [read_numbers $path $names]
    set wiring [dict create]
    foreach node $nodes name $names {
        set value [dict get $values $name]
        if {$value < 0} {
            error "$name in $path is negative: $value"
        }
        dict set wiring $node $value
    }
    return $wiring
}

# kit models

proc kit_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_block {text start end path} {
    set first [string first $start $text]
    if {$first < 0} {
        error "no \"$start\" in $path"
    }
    set last [string first $end $text $first]
    if {$last < 0} {
        error "no \"$end\" after \"$start\" in $path"
    }
    return [string range $text $first $last]
}

proc kit_number {text pattern what path} {
    set number {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
    set pattern [string map [list NUMBER $number] $pattern]
    if {![regexp -- $pattern $text -> value]} {
        error "unparsed $what in $path"
    }
    return $value
}

proc kit_form {text pattern what path} {
    if {![regexp -- $pattern $text]} {
        error "the $what in $path is not in the form this script computes"
    }
}

# Constants of the res_high_po and cap_mim_m3_1 models at tt, and the unit
# limits of the kit's Magic device generators.
proc kit_models {kit} {
    set combined $kit/libs.tech/combined/continuous
    set models [dict create]

    set path $combined/models_resistors.spice
    set text [kit_text $path]
    set body [kit_block $text ".subckt  sky130_fd_pr__res_high_po r0 r1 b" ".ends sky130_fd_pr__res_high_po" $path]
    dict set models body_dw [kit_number $body {rbody_dw\s*=\s*\{NUMBER\+sw_polycd\*2e6\}} "rbody_dw" $path]
    dict set models head_rsh [kit_number $body {rhead_ps\s*=\s*NUMBER\s} "rhead_ps" $path]
    dict set models narrow [kit_number $body {weff\s*=\s*\{w\+rbody_dw-NUMBER\*max\(} "weff narrowing" $path]
    dict set models narrow_w [kit_number $body {weff\s*=\s*\{w\+rbody_dw-[0-9.]+\*max\(NUMBER-w,0\)\+2\*sw_polycd\}} "weff narrowing width" $path]
    dict set models body_dl [kit_number $body {leff\s*=\s*\{l\+NUMBER\}} "leff" $path]
    dict set models head_dw [kit_number $body {rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{weff\+NUMBER\}\s+l\s*=\s*1\s} "head width" $path]
    kit_form $body {rbody\s+rb\s+r1\s+rbody_model\s+w\s*=\s*\{weff\}\s+l\s*=\s*\{leff\}} "body resistor" $path
    kit_form $body {\.model\s+rhead_model\s+r\s*\n\+\s*rsh\s*=\s*\{rhead_ps\*sw_poly_head_res\*} "head model" $path
    kit_form $body {\.model\s+rbody_model\s+r\s*\n\+\s*rsh\s*=\s*\{sw_sky130_fd_pr__res_high_po_rs\*} "body model" $path
    kit_form $body {tc1\s*=\s*\{tc1sky130_fd_pr__res_generic_pobody\}\s+tc2\s*=\s*\{tc2sky130_fd_pr__res_generic_pobody\}} "body temperature coefficients" $path
    dict set models tnom [kit_number $body {tc2sky130_fd_pr__res_generic_pobody\}\s+tnom\s*=\s*NUMBER} "body tnom" $path]
    dict set models tc1 [kit_number $text {\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*NUMBER} "tc1 of the poly body" $path]
    dict set models tc2 [kit_number $text {\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*NUMBER} "tc2 of the poly body" $path]

    set path $combined/parameters_res_nom.spice
    set text [kit_text $path]
    dict set models body_rsh [kit_number $text {sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{NUMBER\+corner_factor} "res_high_po sheet resistance" $path]
    dict set models head_factor [kit_number $text {sw_poly_head_res\s*=\s*\{NUMBER\+corner_factor} "head factor" $path]

    # sw_polycd is in metres, and the kit adds it to um in weff as written
    set path $combined/parameters_fet_tt.spice
    dict set models polycd [kit_number [kit_text $path] {sw_polycd\s*=\s*\{NUMBER\+corner_factor} "sw_polycd" $path]

    set path $combined/models_capacitors.spice
    set body [kit_block [kit_text $path] ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1" ".ends sky130_fd_pr__cap_mim_m3_1" $path]
    kit_form $body {wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}} "MIM width" $path
    kit_form $body {lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}} "MIM length" $path
    kit_form $body {carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*} "MIM capacitance" $path

    set path $combined/parameters_cap_nom.spice
    set text [kit_text $path]
    dict set models mim_ca [kit_number $text {sw_cap_mim_ca\s*=\s*\{NUMBER\+corner_factor} "MIM area capacitance" $path]
    dict set models mim_dw [expr {1e6 * [kit_number $text {sw_cap_mim_dw\s*=\s*\{NUMBER\+corner_factor} "MIM edge" $path]}]

    set path $kit/libs.tech/magic/sky130A.tcl
    set text [kit_text $path]
    set defaults [kit_block $text "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults" "\n\}" $path]
    foreach key {wmin lmin wmax lmax} {
        dict set models mim_$key [kit_number $defaults "\\m$key\\s+NUMBER" "cap_mim_m3_1 $key" $path]
    }

    # least length of each fixed-width res_high_po unit, by width
    set units [dict create]
    foreach {whole suffix} [regexp -all -inline {proc sky130::sky130_fd_pr__res_high_po_(\d+p\d+)_defaults} $text] {
        set defaults [kit_block $text "proc sky130::sky130_fd_pr__res_high_po_${suffix}_defaults" "\n\}" $path]
        set wmin [kit_number $defaults {\mwmin\s+NUMBER} "res_high_po_$suffix wmin" $path]
        dict set units [format %.2f $wmin] [kit_number $defaults {\mlmin\s+NUMBER} "res_high_po_$suffix lmin" $path]
    }
    if {![dict size $units]} {
        error "no res_high_po unit sizes in $path"
    }
    dict set models resistor_units $units
    return $models
}

# device values

proc resistor_weff {models w} {
    dict with models {
        set weff [expr {$w + $body_dw + 2e6 * $polycd - $narrow * max($narrow_w - $w, 0) + 2 * $polycd}]
    }
    return $weff
}

proc resistor_head {models w} {
    dict with models {
        set head [expr {$head_rsh * $head_factor / ([resistor_weff $models $w] + $head_dw)}]
    }
    return $head
}

proc resistor_temperature {models temperature} {
    dict with models {
        set delta [expr {$temperature - $tnom}]
        set factor [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }
    return $factor
}

# res_high_po unit of width w and length l (um) at a temperature (C), in ohm.
proc resistor_value {models w l temperature} {
    set body [expr {[dict get $models body_rsh] * ($l + [dict get $models body_dl]) / [resistor_weff $models $w]}]
    return [expr {[resistor_head $models $w] + $body * [resistor_temperature $models $temperature]}]
}

# Length (um, on the 5 nm grid) of a unit of the given resistance.
proc resistor_length {models w value temperature} {
    set body [expr {($value - [resistor_head $models $w]) / [resistor_temperature $models $temperature]}]
    set l [expr {$body * [resistor_weff $models $w] / [dict get $models body_rsh] - [dict get $models body_dl]}]
    return [expr {0.005 * round($l / 0.005)}]
}

# Square cap_mim_m3_1 unit of the given side (um), in F. The kit's (w + dw)(l + dw)
# holds the area and perimeter terms.
proc capacitor_value {models side} {
    dict with models {
        set value [expr {$mim_ca * ($side + $mim_dw) * ($side + $mim_dw)}]
    }
    return $value
}

proc capacitor_side {models value} {
    dict with models {
        set side [expr {sqrt($value / $mim_ca) - $mim_dw}]
    }
    return $side
}

# A capacitor of the given value as a number of square units that is a
# multiple of step, the fewest whose side is within the input's limits, the
# side on the 5 nm grid.
proc capacitor_units {models input role value {step 2}} {
    set least [dict get $input capacitor_side_min_um]
    set most [dict get $input capacitor_side_max_um]
    set half [capacitor_value $models $least]
    if {$value < 2 * $half} {
        error [format "%s of %.2f fF is below one unit of %g um (%.2f fF) for each half of its branch" \
            $role [expr {$value * 1e15}] $least [expr {$half * 1e15}]]
    }
    for {set units $step} {1} {incr units $step} {
        set side [expr {0.005 * round([capacitor_side $models [expr {$value / $units}]] / 0.005)}]
        if {$side <= $most + 1e-9} break
        if {$units >= 1000} {
            error [format "%s of %.4g F needs more than 1000 units" $role $value]
        }
    }
    set side [expr {max($side, $least)}]
    return [dict create value [expr {$units * [capacitor_value $models $side]}] units $units side $side]
}

# A large resistor as a series chain of the fewest even number of units of
# the bias resistor width whose length is at most the input's greatest.
proc series_units {models input role value} {
    set w [dict get $input bias_resistor_w_um]
    set most [dict get $input bias_resistor_l_max_um]
    set temperature [dict get $input temperature_c]
    for {set units 2} {1} {incr units 2} {
        set l [resistor_length $models $w [expr {$value / $units}] $temperature]
        if {$l <= $most + 1e-9} break
        if {$units >= 1000} {
            error [format "%s of %.4g ohm needs more than 1000 units" $role $value]
        }
    }
    check_resistor_unit $models $w $l
    return [dict create value [expr {$units * [resistor_value $models $w $l $temperature]}] \
        units $units series 1 w $w l $l]
}

# Each branch of full resistance is a number of parallel units of the input
# length. A branch near one unit is two series units of half its value, so
# that every branch holds an even number of units.
proc resistor_units {models input target} {
    set w [dict get $input resistor_w_um]
    set temperature [dict get $input temperature_c]
    set unit [resistor_value $models $w [dict get $input resistor_l_um] $temperature]
    set ratio [expr {$unit / $target}]
    if {$ratio >= 1.5} {
        set units [expr {2 * round($ratio / 2.0)}]
        return [dict create value [expr {$unit / $units}] units $units series 0 \
            w $w l [dict get $input resistor_l_um]]
    }
    set l [resistor_length $models $w [expr {$target / 2.0}] $temperature]
    return [dict create value [expr {2 * [resistor_value $models $w $l $temperature]}] units 2 series 1 w $w l $l]
}

proc check_resistor_unit {models w l} {
    set least ""
    dict for {width length} [dict get $models resistor_units] {
        if {abs($width - $w) < 1e-9} {
            set least $length
        }
    }
    if {$least eq ""} {
        error "res_high_po has no unit of width $w um in the kit"
    }
    if {$l < $least} {
        error "resistor unit length $l um is below the kit's least length $least um"
    }
    set head [resistor_head $models $w]
    set whole [resistor_value $models $w $l [dict get $models tnom]]
    if {$head >= $whole / 2.0} {
        error [format "resistor unit of %g um by %g um is %.0f %% head; the body must dominate" \
            $w $l [expr {100.0 * $head / $whole}]]
    }
}

proc check_input {models input} {
    dict with input {
        if {$band_low_ghz <= 0 || $band_high_ghz <= $band_low_ghz} {
            error "the band $band_low_ghz GHz to $band_high_ghz GHz is empty"
        }
        if {$frequency_points < 2} {
            error "frequency_points must be at least 2"
        }
        if {$stages < 1} {
            error "stages must be at least 1"
        }
        if {$pole_spread < 1} {
            error "pole_spread must be at least 1"
        }
        if {$impedance_ratio < 1} {
            error "impedance_ratio must be at least 1 (resistance rising toward the mixer)"
        }
        if {$impedance_divisor < 1} {
            error "impedance_divisor must be at least 1"
        }
        foreach key {capacitor_side_min_um capacitor_side_max_um} {
            set side [set $key]
            if {$side < [dict get $models mim_wmin] || $side > [dict get $models mim_wmax]} {
                error "$key $side um is off the kit's cap_mim_m3_1 sides [dict get $models mim_wmin] um to [dict get $models mim_wmax] um"
            }
        }
        if {$capacitor_side_min_um > $capacitor_side_max_um} {
            error "capacitor_side_min_um is above capacitor_side_max_um"
        }
        foreach key {source_resistance_ohm coupling_capacitance_pf mixer_finger_width_um mixer_fingers
            mixer_length_um mixer_gates_per_phase mixer_gate_capacitance_ff_per_um
            bias_unit_w_um bias_unit_l_um bias_reference_units bias_source_units gate_bias_nominal_v
            baseband_capacitance_pf decoupling_capacitance_pf bypass_capacitance_pf
            isolation_resistance_kohm feed_resistance_kohm bias_resistor_l_max_um} {
            if {[set $key] <= 0} {
                error "$key must be above 0"
            }
        }
        foreach key {stage_resistance_ohm gate_resistance_ohm} {
            if {[set $key] < 0} {
                error "$key must not be negative"
            }
        }
        if {$rc_low <= 0 || $rc_low > 1 || $rc_high < 1} {
            error "rc_low must be in (0, 1] and rc_high at least 1"
        }
        if {$fault_factor < 2} {
            error "fault_factor must be at least 2"
        }
        if {$fault_image_ratio_dbc >= 0} {
            error "fault_image_ratio_dbc must be below 0 dBc"
        }
    }
    check_resistor_unit $models [dict get $input resistor_w_um] [dict get $input resistor_l_um]
    check_resistor_unit $models [dict get $input bias_resistor_w_um] [dict get $input bias_resistor_l_max_um]
}

proc mixer_width {input} {
    expr {[dict get $input mixer_finger_width_um] * [dict get $input mixer_fingers]}
}

# complex arithmetic on {re im}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc carg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

# Solves A X = B for complex square A and complex B of the same row count.
proc csolve {a b} {
    set size [llength $a]
    set rows {}
    for {set r 0} {$r < $size} {incr r} {
        lappend rows [concat [lindex $a $r] [lindex $b $r]]
    }
    set width [llength [lindex $rows 0]]
    for {set c 0} {$c < $size} {incr c} {
        set pivot $c
        set best [cabs [lindex $rows $c $c]]
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            set value [cabs [lindex $rows $r $c]]
            if {$value > $best} {
                set best $value
                set pivot $r
            }
        }
        if {$best == 0} {
            error "singular network matrix"
        }
        if {$pivot != $c} {
            set swap [lindex $rows $c]
            lset rows $c [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set top [lindex $rows $c]
        set head [lindex $top $c]
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $c} continue
            set row [lindex $rows $r]
            set factor [cdiv [lindex $row $c] $head]
            if {[lindex $factor 0] == 0 && [lindex $factor 1] == 0} continue
            for {set k $c} {$k < $width} {incr k} {
                lset row $k [csub [lindex $row $k] [cmul $factor [lindex $top $k]]]
            }
            lset rows $r $row
        }
    }
    set x {}
    for {set r 0} {$r < $size} {incr r} {
        set row [lindex $rows $r]
        set head [lindex $row $r]
        lappend x [lmap value [lrange $row $size end] {cdiv $value $head}]
    }
    return $x
}

# network

# The ideal network of a design: per stage the four branch resistances (ohm)
# and capacitances (F), the coupling capacitance, source resistance, mixer
# load per phase, and the shunt capacitance to ground of every node by name.
# A branch capacitance is the MIM units' value and the role cell's wiring in
# parallel with them. Every R, MIM value and coupling capacitor moves by the
# square root of rc_scale, so every RC product moves by about rc_scale. The
# load, the shunts and the branch wiring stay as they are, as in an
# extracted netlist at the kit's corners. A fault scales the resistor of the
# first branch of the last stage.
proc network {design {rc_scale 1.0} {fault 0.0}} {
    set share [expr {sqrt($rc_scale)}]
    set stages {}
    set last [expr {[llength [dict get $design stages]] - 1}]
    set index 0
    foreach stage [dict get $design stages] {
        set r [expr {[dict get $stage resistor value] * $share}]
        set c [expr {[dict get $stage capacitor value] * $share + [dict get $stage branch]}]
        set resistors [list $r $r $r $r]
        if {$index == $last} {
            lset resistors 0 [expr {$r * (1 + $fault)}]
        }
        lappend stages [list $resistors [list $c $c $c $c]]
        incr index
    }
    return [dict create stages $stages \
        coupling [expr {[dict get $design coupling value] * $share}] \
        source [dict get $design source] load [dict get $design load] \
        shunts [dict get $design shunts] \
        series [expr {[dict exists $design series] ? [dict get $design series] : {}}]]
}

# complex matrices as lists of rows

proc cidentity {size} {
    set rows {}
    for {set r 0} {$r < $size} {incr r} {
        set row [lrepeat $size {0.0 0.0}]
        lset row $r {1.0 0.0}
        lappend rows $row
    }
    return $rows
}

proc cmatrix_add {a b} {
    lmap row_a $a row_b $b {
        lmap x $row_a y $row_b {cadd $x $y}
    }
}

proc cmatrix_mul {a b} {
    set size [llength [lindex $b 0]]
    lmap row $a {
        set out {}
        for {set k 0} {$k < $size} {incr k} {
            set value {0.0 0.0}
            foreach x $row line $b {
                set value [cadd $value [cmul $x [lindex $line $k]]]
            }
            lappend out $value
        }
        set out
    }
}

proc cdiagonal {values} {
    set rows [cidentity [llength $values]]
    set r 0
    foreach value $values {
        lset rows $r $r $value
        incr r
    }
    return $rows
}

# A node's value in a dict by name, 0 where the network has none.
proc node_value {values node} {
    expr {[dict exists $values $node] ? [dict get $values $node] : 0.0}
}

# Nodes with a series resistance, each a pi: half the shunt on the
# downstream side, the resistance, half the shunt on the upstream side.
# Returns the admittance on the upstream side for y_down, the admittance
# that the downstream side sees, and the map from upstream to downstream
# voltages.
proc series_step {y_down nodes network w} {
    set halves [lmap node $nodes {list 0.0 [expr {0.5 * $w * [node_value [dict get $network shunts] $node]}]}]
    set resistances [lmap node $nodes {node_value [dict get $network series] $node}]
    set y_down [cmatrix_add $y_down [cdiagonal $halves]]
    if {[tcl::mathfunc::max 0.0 {*}$resistances] == 0} {
        return [list [cmatrix_add $y_down [cdiagonal $halves]] [cidentity [llength $nodes]]]
    }
    set z [csolve $y_down [cidentity [llength $nodes]]]
    set inverse [csolve [cmatrix_add $z [cdiagonal [lmap r $resistances {list $r 0.0}]]] [cidentity [llength $nodes]]]
    list [cmatrix_add $inverse [cdiagonal $halves]] [cmatrix_mul $z $inverse]
}

proc capply {matrix vector} {
    lmap row $matrix {
        set value {0.0 0.0}
        foreach x $row v $vector {
            set value [cadd $value [cmul $x $v]]
        }
        set value
    }
}

# Phasors at one frequency (Hz) for an ideal differential source of 1 V
# behind the source resistance on each side: the lo_p and lo_n pins and the
# four gates in the order ip qp in qn. Branch m of a stage has its resistor
# from input m and its capacitor from input m + 1 (Q+ to I+, I- to Q+, Q- to
# I-, I+ to Q-), so the network passes I = cos(wt), Q = sin(wt). Each
# node's shunt to ground and series resistance form a pi (series_step); a
# node without resistance takes its whole shunt in one place, and the pin
# is lo's upstream side.
proc transfer {network frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set zero {0.0 0.0}
    set stages [dict get $network stages]
    set count [llength $stages]
    set load [list 0.0 [expr {$w * [dict get $network load]}]]
    set gates [stage_outputs $count $count]
    lassign [series_step [cdiagonal [lrepeat 4 $load]] $gates $network $w] next gate_map

    # from the load back to the lines: each stage's output map and input
    # admittance, and the series map of the previous stage's outputs
    set maps {}
    set previous $count
    set series_map $gate_map
    foreach stage [lreverse $stages] {
        lassign $stage resistors capacitors
        set a [lrepeat 4 [lrepeat 4 $zero]]
        for {set m 0} {$m < 4} {incr m} {
            lset a $m $m [list [expr {1.0 / [lindex $resistors $m]}] 0.0]
            lset a $m [expr {($m + 1) % 4}] [list 0.0 [expr {$w * [lindex $capacitors $m]}]]
        }
        set d $next
        for {set m 0} {$m < 4} {incr m} {
            set sum $zero
            foreach value [lindex $a $m] {
                set sum [cadd $sum $value]
            }
            lset d $m $m [cadd [lindex $d $m $m] $sum]
        }
        set map [csolve $d $a]
        set maps [linsert $maps 0 [list $map $series_map]]
        set next {}
        for {set n 0} {$n < 4} {incr n} {
            set row {}
            for {set k 0} {$k < 4} {incr k} {
                set value $zero
                for {set m 0} {$m < 4} {incr m} {
                    set value [csub $value [cmul [lindex $a $m $n] [lindex $map $m $k]]]
                }
                if {$n == $k} {
                    for {set m 0} {$m < 4} {incr m} {
                        set value [cadd $value [lindex $a $m $n]]
                    }
                }
                lappend row $value
            }
            lappend next $row
        }

        # the previous stage's outputs
        incr previous -1
        if {$previous > 0} {
            lassign [series_step $next [stage_outputs $previous $count] $network $w] next series_map
        }
    }

    # first-stage inputs tied in pairs: ip and qp on line p, in and qn on line n
    set groups {{0 1} {2 3}}
    set lines {}
    foreach one $groups {
        set row {}
        foreach other $groups {
            set value $zero
            foreach n $one {
                foreach k $other {
                    set value [cadd $value [lindex $next $n $k]]
                }
            }
            lappend row $value
        }
        lappend lines $row
    }
    lassign [series_step $lines {line_p line_n} $network $w] lines line_map

    # coupling capacitors from lo to the lines, then lo's own pi
    set y [list 0.0 [expr {$w * [dict get $network coupling]}]]
    set coupled [cmatrix_add $lines [cdiagonal [list $y $y]]]
    set through [csolve $coupled [cdiagonal [list $y $y]]]
    set minus [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
    set lo_side [cmatrix_add [cdiagonal [list $y $y]] [cmatrix_mul [cdiagonal [list $minus $minus]] $through]]
    lassign [series_step $lo_side {lo_p lo_n} $network $w] pins lo_map

    # source at the pins
    set g [list [expr {1.0 / [dict get $network source]}] 0.0]
    set matrix [cmatrix_add $pins [cdiagonal [list $g $g]]]
    set drive [list [list [cmul $g {0.5 0.0}]] [list [cmul $g {-0.5 0.0}]]]
    set pin_voltages [lmap row [csolve $matrix $drive] {lindex $row 0}]

    set lo_voltages [capply $lo_map $pin_voltages]
    set line_voltages [capply $line_map [capply $through $lo_voltages]]
    lassign $line_voltages line_p line_n
    set voltages [list $line_p $line_p $line_n $line_n]
    foreach entry $maps {
        lassign $entry map series_map
        set voltages [capply $series_map [capply $map $voltages]]
    }
    return [dict create pins $pin_voltages gates $voltages]
}

# figures of the four phases, free of file I/O for the ac post script

# I and Q are the differential phasors I+ - I- and Q+ - Q-. With the LO a
# positive sequence (I = cos(wt), Q = sin(wt)) the positive-sequence part of
# I + jQ is (I + jQ)/2 and the negative-sequence part has magnitude |I - jQ|/2.
proc image_ratio_db {i q} {
    set jq [list [expr {-[lindex $q 1]}] [lindex $q 0]]
    set wanted [cabs [cadd $i $jq]]
    set image [cabs [csub $i $jq]]
    if {$wanted == 0} {
        error "no positive-sequence signal"
    }
    if {$image == 0} {
        return -Inf
    }
    return [expr {20 * log10($image / $wanted)}]
}

# Magnitude of the deviation of the I to Q phase from 90 degrees.
proc phase_error_deg {i q} {
    set degrees [expr {([carg $i] - [carg $q]) * 180 / acos(-1) - 90}]
    set degrees [expr {fmod($degrees + 540.0, 360.0) - 180}]
    return [expr {abs($degrees)}]
}

proc amplitude_imbalance_db {i q} {
    if {[cabs $i] == 0 || [cabs $q] == 0} {
        error "no signal on I or Q"
    }
    return [expr {abs(20 * log10([cabs $i] / [cabs $q]))}]
}

# The greatest value at a frequency within [low, high], as {frequency value}.
proc worst_in_band {frequencies values low high} {
    if {[llength $frequencies] != [llength $values]} {
        error "[llength $frequencies] frequencies for [llength $values] values"
    }
    set slack [expr {1e-9 * $high}]
    set worst {}
    foreach frequency $frequencies value $values {
        if {$frequency < $low - $slack || $frequency > $high + $slack} continue
        if {![llength $worst] || $value > [lindex $worst 1]} {
            set worst [list $frequency $value]
        }
    }
    if {![llength $worst]} {
        error "no frequency in the band $low Hz to $high Hz"
    }
    return $worst
}

proc differential {gates} {
    list [csub [lindex $gates 0] [lindex $gates 2]] [csub [lindex $gates 1] [lindex $gates 3]]
}

proc band_frequencies {input} {
    set low [expr {[dict get $input band_low_ghz] * 1e9}]
    set high [expr {[dict get $input band_high_ghz] * 1e9}]
    set points [dict get $input frequency_points]
    set frequencies {}
    for {set k 0} {$k < $points} {incr k} {
        lappend frequencies [expr {$low + ($high - $low) * $k / ($points - 1)}]
    }
    return $frequencies
}

# Worst image ratio, phase error and amplitude imbalance in band, each {frequency value}.
proc band_figures {network input} {
    set frequencies [band_frequencies $input]
    set figures [dict create image {} phase {} amplitude {}]
    foreach frequency $frequencies {
        lassign [differential [dict get [transfer $network $frequency] gates]] i q
        dict lappend figures image [image_ratio_db $i $q]
        dict lappend figures phase [phase_error_deg $i $q]
        dict lappend figures amplitude [amplitude_imbalance_db $i $q]
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    dict for {name values} $figures {
        dict set figures $name [worst_in_band $frequencies $values $low $high]
    }
    return $figures
}

# Least single-ended gain (dB) over the four gates against the differential
# voltage at the lo_p and lo_n pins.
proc gain_db {network frequency} {
    set result [transfer $network $frequency]
    lassign [dict get $result pins] pin_p pin_n
    set pins [cabs [csub $pin_p $pin_n]]
    set least Inf
    foreach gate [dict get $result gates] {
        set least [expr {min($least, 20 * log10([cabs $gate] / $pins))}]
    }
    return $least
}

# sizing

proc fault_image {design input error} {
    lindex [dict get [band_figures [network $design 1.0 $error] $input] image] 1
}

proc pole_targets {input} {
    set centre [expr {1e9 * sqrt([dict get $input band_low_ghz] * [dict get $input band_high_ghz])}]
    set stages [dict get $input stages]
    set spread [dict get $input pole_spread]
    set targets {}
    for {set k 0} {$k < $stages} {incr k} {
        set position [expr {$stages > 1 ? double($k) / ($stages - 1) - 0.5 : 0.0}]
        lappend targets [expr {$centre * pow($spread, $position)}]
    }
    return $targets
}

# Shunt capacitance (F) and series resistance (ohm) of every node, lo
# included, as a dict of shunts and series. A node's shunt is its role
# cells' wiring (fF) and the routes' share of the budget. lo has no entry in
# the wiring file, so it takes both shares of its capacitance from the
# budget. A node's series resistance is the routes' share of the budget,
# and on the nodes that the budget does not judge for resistance the
# input's stage_resistance_ohm (the last stage's inputs) or
# gate_resistance_ohm. The capacitor cells' plate resistance lies in series
# with their branches, not with the node, and the closed form leaves it
# out. Without a budget no route or resistance is added.
proc node_parasitics {input wiring budget} {
    set stages [dict get $input stages]
    set groups [node_groups $stages]
    set group_names [dict keys $groups]
    set shunts [dict create]
    set series [dict create]
    dict for {group nets} $groups {
        set route_c [budget_value $budget $group routes c]
        if {$group eq [lindex $group_names end]} {
            set resistance [dict get $input gate_resistance_ohm]
        } elseif {$group eq [lindex $group_names end-1]} {
            set resistance [dict get $input stage_resistance_ohm]
        } else {
            set resistance [budget_value $budget $group routes r]
        }
        foreach net $nets {
            if {$group eq "lo"} {
                set value [expr {[budget_value $budget lo cells c] + $route_c}]
            } else {
                set value [expr {[dict get $wiring $net] + $route_c}]
            }
            dict set shunts $net [expr {1e-15 * $value}]
            dict set series $net $resistance
        }
    }
    dict create shunts $shunts series $series
}

proc budget_value {budget group share kind} {
    if {![dict size $budget]} {
        return 0.0
    }
    lindex [dict get $budget entries [list $group $share $kind]] 0
}

proc size_network {models input wiring {budget {}}} {
    check_input $models $input
    set two_pi [expr {2 * acos(-1)}]
    set stages [dict get $input stages]
    set unit [resistor_value $models [dict get $input resistor_w_um] [dict get $input resistor_l_um] [dict get $input temperature_c]]

    set design [dict create unit $unit stages {}]
    set k 0
    foreach target [pole_targets $input] {
        incr k
        set level [expr {pow([dict get $input impedance_ratio], $stages - $k) * [dict get $input impedance_divisor]}]
        set resistor [resistor_units $models $input [expr {$unit / $level}]]
        check_resistor_unit $models [dict get $resistor w] [dict get $resistor l]
        set wanted [expr {1.0 / ($two_pi * $target * [dict get $resistor value])}]

        # The role cell's wiring in parallel with the branch capacitor counts
        # toward the pole, so the MIM units take the rest.
        set branch [expr {1e-15 * [dict get $wiring branch_stage$k]}]
        if {$branch >= $wanted} {
            error [format "the branch wiring of stage %d, %.2f fF, is not below its capacitance %.2f fF" \
                $k [expr {$branch * 1e15}] [expr {$wanted * 1e15}]]
        }
        set capacitor [capacitor_units $models $input "stage $k capacitor" [expr {$wanted - $branch}]]
        set pole [expr {1.0 / ($two_pi * [dict get $resistor value] * ([dict get $capacitor value] + $branch))}]
        dict lappend design stages [dict create resistor $resistor capacitor $capacitor branch $branch \
            target $target pole $pole error [expr {100.0 * ($pole / $target - 1)}]]
    }
    # The bypass capacitor takes units in fours, so that its one group folds
    # into a near-square array.
    foreach {role key step} {coupling coupling_capacitance_pf 2 baseband baseband_capacitance_pf 2
        decoupling decoupling_capacitance_pf 2 bypass bypass_capacitance_pf 4} {
        dict set design $role [capacitor_units $models $input "$role capacitor" \
            [expr {[dict get $input $key] * 1e-12}] $step]
    }
    foreach {role key} {isolation isolation_resistance_kohm feed feed_resistance_kohm} {
        dict set design $role [series_units $models $input "$role resistor" [expr {[dict get $input $key] * 1e3}]]
    }
    dict set design source [dict get $input source_resistance_ohm]
    dict set design load [expr {1e-15 * ([dict get $input mixer_gates_per_phase] * [mixer_width $input] \
        * [dict get $input mixer_gate_capacitance_ff_per_um])}]
    set parasitics [node_parasitics $input $wiring $budget]
    dict set design shunts [dict get $parasitics shunts]
    dict set design series [dict get $parasitics series]

    # image ratio and gain at nominal and the RC extremes
    set limit [dict get $input image_ratio_limit_dbc]
    set floor [dict get $input gain_min_db]
    set band_high [dict get $input band_high_ghz]
    foreach {name scale} [list nominal 1.0 high [dict get $input rc_high] low [dict get $input rc_low]] {
        set scaled [network $design $scale]
        set figures [band_figures $scaled $input]
        dict set figures gain [gain_db $scaled [expr {$band_high * 1e9}]]
        dict set design figures $name $figures
        lassign [dict get $figures image] frequency value
        if {$value > $limit} {
            error [format "the image ratio with RC x%g is %.1f dBc at %.3f GHz, above the limit %g dBc" \
                $scale $value [expr {$frequency * 1e-9}] $limit]
        }
        if {[dict get $figures gain] < $floor} {
            error [format "the gain with RC x%g is %.2f dB at %.3f GHz, below the floor %g dB" \
                $scale [dict get $figures gain] $band_high $floor]
        }
    }

    # last-stage resistor error that reaches the fault image ratio, by
    # regula falsi (Illinois) on the worst image ratio in band
    set target [dict get $input fault_image_ratio_dbc]
    set low 0.0
    set low_value [expr {[lindex [dict get $design figures nominal image] 1] - $target}]
    set high 4.0
    set high_value [expr {[fault_image $design $input $high] - $target}]
    if {$low_value >= 0 || $high_value < 0} {
        error "no last-stage resistor error up to [expr {round(100 * $high)}] % reaches $target dBc"
    }
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set found [expr {$low - $low_value * ($high - $low) / ($high_value - $low_value)}]
        set value [expr {[fault_image $design $input $found] - $target}]
        if {abs($value) < 1e-4 || $high - $low < 1e-7} break
        if {$value < 0} {
            set low $found
            set low_value $value
            if {$side < 0} {
                set high_value [expr {$high_value / 2}]
            }
            set side -1
        } else {
            set high $found
            set high_value $value
            if {$side > 0} {
                set low_value [expr {$low_value / 2}]
            }
            set side 1
        }
    }
    if {abs($value) >= 1e-4 && $high - $low >= 1e-7} {
        error "the last-stage resistor error to $target dBc did not converge"
    }
    set fault [expr {ceil(100 * [dict get $input fault_factor] * $found - 1e-9) / 100.0}]
    set last [lindex [dict get $design stages] end]
    set resistor [dict get $last resistor]
    set faulted [expr {(1 + $fault) * [dict get $resistor value]}]
    set unit_value [expr {[dict get $resistor series] ? $faulted / [dict get $resistor units] : $faulted * [dict get $resistor units]}]
    set fault_l [resistor_length $models [dict get $resistor w] $unit_value [dict get $input temperature_c]]
    dict set design fault [dict create error $found size $fault unit_l $fault_l \
        image [dict get [band_figures [network $design 1.0 $fault] $input] image]]
    return $design
}

# output files

proc parameter_list {design input} {
    set values [list stage_count [llength [dict get $design stages]]]
    set k 0
    foreach stage [dict get $design stages] {
        incr k
        set resistor [dict get $stage resistor]
        set capacitor [dict get $stage capacitor]
        lappend values \
            stage${k}_resistor_value [format %.6g [dict get $resistor value]] \
            stage${k}_resistor_units [dict get $resistor units] \
            stage${k}_resistor_series [dict get $resistor series] \
            stage${k}_resistor_unit_w [format %.3f [dict get $resistor w]] \
            stage${k}_resistor_unit_l [format %.3f [dict get $resistor l]] \
            stage${k}_capacitor_value [format %.6g [dict get $capacitor value]] \
            stage${k}_capacitor_units [dict get $capacitor units] \
            stage${k}_capacitor_unit_side [format %.3f [dict get $capacitor side]] \
            stage${k}_pole [format %.6g [dict get $stage pole]]
    }
    set fault [dict get $design fault]
    foreach role {coupling baseband decoupling bypass} {
        set capacitor [dict get $design $role]
        lappend values \
            ${role}_capacitor_value [format %.6g [dict get $capacitor value]] \
            ${role}_capacitor_units [dict get $capacitor units] \
            ${role}_capacitor_unit_side [format %.3f [dict get $capacitor side]]
    }
    foreach role {isolation feed} {
        set resistor [dict get $design $role]
        lappend values \
            ${role}_resistor_value [format %.6g [dict get $resistor value]] \
            ${role}_resistor_units [dict get $resistor units] \
            ${role}_resistor_unit_w [format %.3f [dict get $resistor w]] \
            ${role}_resistor_unit_l [format %.3f [dict get $resistor l]]
    }
    lappend values \
        mixer_finger_width [format %.3f [dict get $input mixer_finger_width_um]] \
        mixer_fingers [dict get $input mixer_fingers] \
        mixer_width [format %.3f [mixer_width $input]] \
        mixer_length [format %.3f [dict get $input mixer_length_um]] \
        bias_unit_w [format %.3f [dict get $input bias_unit_w_um]] \
        bias_unit_l [format %.3f [dict get $input bias_unit_l_um]] \
        bias_reference_units [dict get $input bias_reference_units] \
        bias_source_units [dict get $input bias_source_units] \
        gate_bias_nominal [format %.6g [dict get $input gate_bias_nominal_v]] \
        fault_resistor_error [format %.2f [dict get $fault size]] \
        fault_resistor_unit_l [format %.3f [dict get $fault unit_l]]
    return $values
}

proc params_header {sources comment} {
    lmap line [list \
        "Generated by lib/sizing.tcl from [join $sources {, }] and the kit's models; do not edit." \
        "Resistance in ohm, capacitance in F, pole in Hz, voltage in V and lengths" \
        "in um. The fault error is a fraction of one last-stage branch."] {
        string cat $comment " " $line
    }
}

proc params_tcl {design input sources} {
    set lines [params_header $sources #]
    lappend lines "namespace eval lepus {}" "set lepus::params \[dict create\]"
    foreach {name value} [parameter_list $design $input] {
        lappend lines "dict set lepus::params $name $value"
    }
    return [join $lines \n]\n
}

proc params_spice {design input sources} {
    set lines [params_header $sources *]
    foreach {name value} [parameter_list $design $input] {
        lappend lines ".param $name = $value"
    }
    return [join $lines \n]\n
}

proc sizing_report {design input} {
    set lines {}
    lappend lines [format "%-6s %8s %6s %-9s %8s %8s %6s %7s %11s %10s %10s %7s" \
        stage "R (ohm)" units connection "l (um)" "C (fF)" units "side" "wiring (fF)" "pole (GHz)" realised "error %"]
    set k 0
    foreach stage [dict get $design stages] {
        incr k
        set resistor [dict get $stage resistor]
        set capacitor [dict get $stage capacitor]
        lappend lines [format "%-6d %8.1f %6d %-9s %8.3f %8.2f %6d %7.3f %11.2f %10.4f %10.4f %7.3f" \
            $k [dict get $resistor value] [dict get $resistor units] \
            [expr {[dict get $resistor series] ? "series" : "parallel"}] [dict get $resistor l] \
            [expr {1e15 * [dict get $capacitor value]}] [dict get $capacitor units] [dict get $capacitor side] \
            [expr {1e15 * [dict get $stage branch]}] \
            [expr {1e-9 * [dict get $stage target]}] [expr {1e-9 * [dict get $stage pole]}] [dict get $stage error]]
    }
    lappend lines "" [format "resistor unit %g um by %g um: %.1f ohm" \
        [dict get $input resistor_w_um] [dict get $input resistor_l_um] [dict get $design unit]]
    foreach role {coupling baseband decoupling bypass} {
        set capacitor [dict get $design $role]
        lappend lines [format "%s capacitor %.1f fF, %d units of %.3f um" $role \
            [expr {1e15 * [dict get $capacitor value]}] [dict get $capacitor units] [dict get $capacitor side]]
    }
    foreach role {isolation feed} {
        set resistor [dict get $design $role]
        lappend lines [format "%s resistor %.1f kohm, %d series units of %g um by %.3f um" $role \
            [expr {1e-3 * [dict get $resistor value]}] [dict get $resistor units] [dict get $resistor w] [dict get $resistor l]]
    }
    lappend lines [format "mixer load %.2f fF per phase" [expr {1e15 * [dict get $design load]}]]
    set shunts [dict values [dict get $design shunts]]
    lappend lines [format "wiring to ground %.2f fF to %.2f fF a node, the budget's routes included" \
        [expr {1e15 * [tcl::mathfunc::min {*}$shunts]}] [expr {1e15 * [tcl::mathfunc::max {*}$shunts]}]]
    set series [dict values [dict get $design series]]
    lappend lines [format "series resistance %.2f ohm to %.2f ohm a node" \
        [tcl::mathfunc::min {*}$series] [tcl::mathfunc::max {*}$series]]
    lappend lines "" [format "%-8s %10s %12s %10s %12s %14s" \
        RC "gain (dB)" "image (dBc)" "at (GHz)" "phase (deg)" "imbalance (dB)"]
    foreach {name scale} [list nominal 1.0 high [dict get $input rc_high] low [dict get $input rc_low]] {
        set figures [dict get $design figures $name]
        lassign [dict get $figures image] frequency image
        lappend lines [format "x%-7g %10.2f %12.2f %10.3f %12.3f %14.4f" $scale [dict get $figures gain] \
            $image [expr {1e-9 * $frequency}] [lindex [dict get $figures phase] 1] [lindex [dict get $figures amplitude] 1]]
    }
    lappend lines "" [format "gain is one gate at %g GHz against the differential voltage at lo_p and lo_n, floor %g dB" \
        [dict get $input band_high_ghz] [dict get $input gain_min_db]]
    set fault [dict get $design fault]
    lassign [dict get $fault image] frequency image
    lappend lines [format "last-stage resistor error to %g dBc: %+.2f %%" \
        [dict get $input fault_image_ratio_dbc] [expr {100 * [dict get $fault error]}]]
    lappend lines [format "fault size %+.0f %% (unit l %.3f um): %.2f dBc at %.3f GHz" \
        [expr {100 * [dict get $fault size]}] [dict get $fault unit_l] $image [expr {1e-9 * $frequency}]]
    return [join $lines \n]
}

# A source as named in the generated files: relative to the project root
# when it lies inside it.
proc input_name {root input} {
    set input [file normalize $input]
    set root [file normalize $root]
    if {[string first $root/ $input] == 0} {
        return [string range $input [string length $root/] end]
    }
    return [file tail $input]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The measured nodes of the role study (node_NET_c_ff and node_NET_r_ohm
# for every net of node_groups) as {shunts series} in F and ohm.
proc read_nodes {path stages} {
    if {![file exists $path]} {
        error "the node file $path is missing"
    }
    set nets [concat {*}[dict values [node_groups $stages]]]
    set names {}
    foreach net $nets {
        lappend names node_${net}_c_ff node_${net}_r_ohm
    }
    set values [read_numbers $path $names]
    set shunts [dict create]
    set series [dict create]
    foreach net $nets {
        foreach {kind name} [list c node_${net}_c_ff r node_${net}_r_ohm] {
            if {[dict get $values $name] < 0} {
                error "$name in $path is negative"
            }
        }
        dict set shunts $net [expr {1e-15 * [dict get $values node_${net}_c_ff]}]
        dict set series $net [dict get $values node_${net}_r_ohm]
    }
    dict create shunts $shunts series $series
}

# The closed form's figures for the design with the shunts and series
# resistances of a node file in place of its own, with no limit applied.
proc wiring_report {design input nodes} {
    dict set design shunts [dict get $nodes shunts]
    dict set design series [dict get $nodes series]
    set band_high [dict get $input band_high_ghz]
    set lines [list [format "%-8s %10s %12s %10s %12s" RC "gain (dB)" "image (dBc)" "at (GHz)" "phase (deg)"]]
    foreach {name scale} [list nominal 1.0 high [dict get $input rc_high] low [dict get $input rc_low]] {
        set scaled [network $design $scale]
        set figures [band_figures $scaled $input]
        lassign [dict get $figures image] frequency image
        lappend lines [format "x%-7g %10.2f %12.2f %10.3f %12.3f" $scale [gain_db $scaled [expr {$band_high * 1e9}]] \
            $image [expr {1e-9 * $frequency}] [lindex [dict get $figures phase] 1]]
    }
    lappend lines "" "gain is one gate at $band_high GHz against the differential voltage at lo_p and lo_n; no floor is applied"
    join $lines \n
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set report ""
    if {[lindex $argv 0] eq "-report"} {
        set report [lindex $argv 1]
        if {$report eq "" || [llength $argv] != 2} {
            puts stderr "sizing: usage: tclsh lib/sizing.tcl ?INPUT TCL SPICE WIRING BUDGET? or -report NODES"
            exit 1
        }
        set argv {}
    }
    lassign $argv input tcl spice wiring budget_path
    if {$input eq ""} {
        set input $root/lib/sizing_input.txt
    }
    if {$tcl eq ""} {
        set tcl $root/lib/params.tcl
    }
    if {$spice eq ""} {
        set spice $root/cells/params.spice
    }
    if {$wiring eq ""} {
        set wiring $root/lib/sizing_wiring.txt
    }
    if {$budget_path eq ""} {
        set budget_path $root/lib/path_budget.txt
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "sizing: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {
        set parsed [read_input $input]
        set stages [dict get $parsed stages]
        set node_wiring [read_wiring $wiring $stages]
        set budget [read_budget_file $budget_path $stages]
        set design [size_network [kit_models $env(PDK_ROOT)/sky130A] $parsed $node_wiring $budget]
        if {$report ne ""} {
            puts [wiring_report $design $parsed [read_nodes $report $stages]]
            exit 0
        }
    } problem]} {
        puts stderr "sizing: $problem"
        exit 1
    }
    set sources [list [input_name $root $input] [input_name $root $wiring] [input_name $root $budget_path]]
    write_text $tcl [params_tcl $design $parsed $sources]
    write_text $spice [params_spice $design $parsed $sources]
    puts [sizing_report $design $parsed]
}
