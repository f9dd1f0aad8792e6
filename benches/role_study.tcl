variable study_folder build/study/roles
variable base_config signoff/lo_tile.toml
variable path_schematic cells/lo_path.spice
variable path_layout build/mag/lo_path.mag
variable params_file lib/params.tcl
variable extracted_folder build/extracted
variable passes {schematic extracted extracted_ground}
variable condition_count 15
variable sample_corner tt
variable sample_count 40
variable sample_group_count 3
variable figure_names {image_ratio_dbc phase_error_deg amplitude_imbalance_db gain_db}
variable coupling_fraction 0.01

# the worse side of each figure
variable senses {
    image_ratio_dbc        greatest
    phase_error_deg        greatest
    amplitude_imbalance_db greatest
    gain_db                least
}

# The plan's margin budget of each pass, as a limit by figure. The role
# cells' passes take the step of the extracted role cells under the
# schematic, and both lo_path passes the step of the extracted lo_path. The
# amplitude imbalance has no step of its own.
variable budget {
    schematic        {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    extracted        {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    extracted_ground {image_ratio_dbc {max -45} phase_error_deg {max 1}   amplitude_imbalance_db {} gain_db {min -13}}
    lo_path          {image_ratio_dbc {max -40} phase_error_deg {max 1.5} amplitude_imbalance_db {} gain_db {min -14}}
    lo_path_mismatch {image_ratio_dbc {max -40} phase_error_deg {max 1.5} amplitude_imbalance_db {} gain_db {min -14}}
}

source [file join [file dirname [file normalize [info script]]] files.tcl]

# the sizing script, for the names of the polyphase nodes
namespace eval sizing {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib sizing.tcl]
}

# extracted netlists

# One subcircuit of signoff extract as a dict: name, ports, devices (the
# terminal nets of each X line), capacitors ({net net farads} of each C
# line) and resistors ({net net ohms} of each R line, which only a netlist
# with resistance may hold). Anything else between .subckt and .ends fails.
proc parse_subcircuit {text resistance} {
    set netlist [dict create name "" ports {} devices {} capacitors {} resistors {}]
    set inside 0
    foreach entry [joined_lines $text] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match {\**} [lindex $fields 0]]} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$inside || [dict get $netlist name] ne ""} {
                error "a second .subckt on line $number"
            }
            dict set netlist name [lindex $fields 1]
            dict set netlist ports [lrange $fields 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            error "line $number lies outside the subcircuit: $line"
        }
        switch -glob -- $first {
            x* {
                set terminals {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} break
                    lappend terminals $field
                }
                if {[llength $terminals] < 3} {
                    error "unparsed device on line $number: $line"
                }
                dict lappend netlist devices [lrange $terminals 0 end-1]
            }
            c* {
                if {[llength $fields] != 4 || ![finite_number [lindex $fields 3]] || [lindex $fields 3] < 0} {
                    error "unparsed capacitor on line $number: $line"
                }
                dict lappend netlist capacitors [lrange $fields 1 3]
            }
            r* {
                if {!$resistance} {
                    error "a resistor on line $number of a netlist without resistance: $line"
                }
                if {[llength $fields] != 4 || [catch {spice_number [lindex $fields 3]} ohms] || $ohms <= 0} {
                    error "unparsed resistor on line $number: $line"
                }
                dict lappend netlist resistors [list {*}[lrange $fields 1 2] $ohms]
            }
            default {
                error "unparsed line $number: $line"
            }
        }
    }
    if {[dict get $netlist name] eq ""} {
        error "no .subckt line"
    }
    if {$inside} {
        error "no .ends line"
    }
    return $netlist
}

# A role cell's netlist, extracted with capacitance only.
proc parse_netlist {text} {
    set netlist [parse_subcircuit $text 0]
    if {"B" ni [dict get $netlist ports]} {
        error "subcircuit [dict get $netlist name] has no port B"
    }
    return $netlist
}

# the value of a SPICE number with its scale, such as 1m
proc spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word -> mantissa scale]} {
        error "no number: $word"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $scale]]}
}

# The lines of a netlist with continuation lines joined, each as {number
# line} with the number of its first line.
proc joined_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# The text with every capacitor between two nets that are both not B taken
# out, so that only the wiring to B stays.
proc ground_only {text} {
    set lines {}
    foreach entry [joined_lines $text] {
        set line [lindex $entry 1]
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {[Cc]*} [lindex $fields 0]] && [llength $fields] == 4
                && [lindex $fields 1] ne "B" && [lindex $fields 2] ne "B"} {
            continue
        }
        lappend lines $line
    }
    join $lines \n
}

# tile nets

# The tile nets of the one instance of cell in the schematic text, in port
# order.
proc instance_nets {schematic cell} {
    set found {}
    foreach line [split $schematic \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $fields 0]] && [lindex $fields end] eq $cell} {
            lappend found [lrange $fields 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell in the tile schematic, not 1"
    }
    return [lindex $found 0]
}

# role cells placed in the schematic text, in its order
proc placed_cells {schematic cells} {
    set placed {}
    foreach line [split $schematic \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $fields 0]] && [lindex $fields end] in $cells} {
            lappend placed [lindex $fields end]
        }
    }
    return $placed
}

proc port_nets {netlist nets} {
    set ports [dict get $netlist ports]
    if {[llength $ports] != [llength $nets]} {
        error "[dict get $netlist name] has [llength $ports] ports, its instance [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

# Each net's group: a port P_g or N_g is in group g, an inner net in the
# group of the ports it reaches through devices without passing B. Nets that
# reach no port have no group.
proc net_groups {netlist} {
    set parent [dict create]
    foreach device [dict get $netlist devices] {
        set nets [lsearch -all -inline -exact -not $device B]
        foreach net $nets {
            if {![dict exists $parent $net]} {
                dict set parent $net $net
            }
        }
        foreach net [lrange $nets 1 end] {
            set a [net_root $parent [lindex $nets 0]]
            set b [net_root $parent $net]
            if {$a ne $b} {
                dict set parent $b $a
            }
        }
    }

    set root_groups [dict create]
    foreach port [dict get $netlist ports] {
        if {$port eq "B"} continue
        if {![regexp {^[PN]_(\w+)$} $port -> group]} {
            error "port $port of [dict get $netlist name] names no group"
        }
        set root [expr {[dict exists $parent $port] ? [net_root $parent $port] : $port}]
        if {[dict exists $root_groups $root] && [dict get $root_groups $root] ne $group} {
            error "groups [dict get $root_groups $root] and $group of [dict get $netlist name] are joined through devices"
        }
        dict set root_groups $root $group
    }

    set groups [dict create]
    foreach net [concat [dict get $netlist ports] [dict keys $parent]] {
        if {$net eq "B"} continue
        set root [expr {[dict exists $parent $net] ? [net_root $parent $net] : $net}]
        if {[dict exists $root_groups $root]} {
            dict set groups $net [dict get $root_groups $root]
        }
    }
    return $groups
}

proc net_root {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# Capacitors between the same two nets, added, as {a b farads} with a
# before b.
proc summed_capacitors {netlist} {
    set sums [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0) + $value}]
    }
    set result {}
    dict for {key value} $sums {
        lappend result [list {*}$key $value]
    }
    return $result
}

# Couplings of one role cell between nets that are not ground, as a dict
# of phase (two groups on two tile nets) and group (the two nets of one
# group) lists, each entry {a b tile_a tile_b farads}, greatest first. An
# inner net lands on no tile net.
proc couplings {netlist nets} {
    set map [port_nets $netlist $nets]
    set groups [net_groups $netlist]
    set result [dict create phase {} group {}]
    foreach capacitor [summed_capacitors $netlist] {
        lassign $capacitor a b value
        set tiles {}
        foreach net [list $a $b] {
            lappend tiles [expr {[dict exists $map $net] ? [dict get $map $net] : ""}]
        }
        lassign $tiles tile_a tile_b
        if {"vss" in $tiles} continue
        foreach net [list $a $b] {
            if {![dict exists $groups $net]} {
                error "net $net of [dict get $netlist name] reaches no port through devices"
            }
        }
        if {[dict get $groups $a] eq [dict get $groups $b]} {
            dict lappend result group [list $a $b $tile_a $tile_b $value]
        } elseif {$tile_a eq "" || $tile_a ne $tile_b} {
            dict lappend result phase [list $a $b $tile_a $tile_b $value]
        }
    }
    foreach kind {phase group} {
        dict set result $kind [lsort -real -decreasing -index 4 [dict get $result $kind]]
    }
    return $result
}

proc net_text {net tile} {
    expr {$tile eq "" ? "$net (inner)" : "$net ($tile)"}
}

proc fF {farads {digits 3}} {
    format %.${digits}f [expr {$farads * 1e15}]
}

# The coupling check of one polyphase role cell: every coupling between
# two phase nets above the fraction of the stage's branch capacitance.
proc coupling_failures {cell netlist nets branch} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set failures {}
    foreach coupling [dict get [couplings $netlist $nets] phase] {
        lassign $coupling a b tile_a tile_b value
        if {$value > $bound} {
            lappend failures "$cell: [net_text $a $tile_a] to [net_text $b $tile_b] [fF $value 4] fF, above [fF $bound 4] fF ([format %g [expr {100 * $coupling_fraction}]] % of [fF $branch] fF)"
        }
    }
    return $failures
}

# The stage's branch capacitance from the parameters, for pp_stageK_res and
# pp_stageK_cap.
proc branch_capacitance {cell params} {
    if {![regexp {^pp_stage(\d+)_(res|cap)$} $cell -> stage]} {
        error "$cell is no polyphase role cell"
    }
    stage_branch $params $stage
}

proc stage_branch {params stage} {
    set key stage${stage}_capacitor_value
    if {![dict exists $params $key] || ![finite_number [dict get $params $key]] || [dict get $params $key] <= 0} {
        error "the parameters give no $key"
    }
    return [dict get $params $key]
}

# Wiring capacitance from each port of a role cell to vss, as a dict from
# tile net to {port farads}.
proc ground_wiring {netlist nets} {
    set map [port_nets $netlist $nets]
    set result [dict create]
    foreach capacitor [summed_capacitors $netlist] {
        lassign $capacitor a b value
        foreach {net other} [list $a $b $b $a] {
            if {![dict exists $map $net] || ![dict exists $map $other]} continue
            set tile [dict get $map $net]
            if {$tile eq "vss" || [dict get $map $other] ne "vss"} continue
            dict lappend result $tile [list $net $value]
        }
    }
    return $result
}

# The wiring table of the polyphase nodes over every role cell placed in
# the schematic, as a dict from node to {farads contributions}, each
# contribution {cell port farads}.
proc wiring_table {netlists schematic nodes} {
    set table [dict create]
    foreach node $nodes {
        dict set table $node [list 0 {}]
    }
    foreach cell [placed_cells $schematic [dict keys $netlists]] {
        set netlist [dict get $netlists $cell]
        dict for {tile entries} [ground_wiring $netlist [instance_nets $schematic $cell]] {
            if {![dict exists $table $tile]} continue
            lassign [dict get $table $tile] total contributions
            foreach entry $entries {
                lassign $entry port value
                set total [expr {$total + $value}]
                lappend contributions [list $cell $port $value]
            }
            dict set table $tile [list $total $contributions]
        }
    }
    dict for {node entry} $table {
        if {![llength [lindex $entry 1]]} {
            error "no role cell carries wiring on $node"
        }
    }
    return $table
}

# Wiring in parallel with each polyphase stage's branch capacitor: the
# couplings between the two nets of one group in pp_stageK_cap, over its
# groups, as a list of farads by stage.
proc branch_wiring {netlists schematic stages} {
    set result {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set cell pp_stage${stage}_cap
        if {![dict exists $netlists $cell]} {
            error "no extracted netlist of $cell"
        }
        set netlist [dict get $netlists $cell]
        set sum 0.0
        foreach coupling [dict get [couplings $netlist [instance_nets $schematic $cell]] group] {
            set sum [expr {$sum + [lindex $coupling 4]}]
        }
        set groups [llength [lsort -unique [dict values [net_groups $netlist]]]]
        lappend result [expr {$sum / $groups}]
    }
    return $result
}

# The sizing input's form of the wiring table and the branch wiring, in fF.
# Values are written to 0.1 fF, so that a new sizing whose unit sides move by
# one grid step gives the same file and the two files settle.
proc wiring_text {table branches header} {
    set lines [lmap line $header {string cat "# " $line}]
    dict for {node entry} $table {
        lappend lines [format "wiring_%s_ff %.1f" $node [expr {[lindex $entry 0] * 1e15}]]
    }
    set stage 0
    foreach value $branches {
        lappend lines [format "branch_stage%d_ff %.1f" [incr stage] [expr {$value * 1e15}]]
    }
    return [join $lines \n]\n
}

# worst picks

# The greatest and the least of a dict from condition to value, as
# {value condition}; the first listed wins a tie.
proc greatest {values} {
    set result {}
    dict for {condition value} $values {
        if {![llength $result] || $value > [lindex $result 0]} {
            set result [list $value $condition]
        }
    }
    return $result
}

proc least {values} {
    set result {}
    dict for {condition value} $values {
        if {![llength $result] || $value < [lindex $result 0]} {
            set result [list $value $condition]
        }
    }
    return $result
}

# The worst of each figure over the conditions or samples of a pass, as a
# dict from figure to {value condition}.
proc pass_worst {figures} {
    variable senses
    set result [dict create]
    dict for {name sense} $senses {
        set values [dict create]
        dict for {condition condition_figures} $figures {
            dict set values $condition [dict get $condition_figures $name]
        }
        dict set result $name [$sense $values]
    }
    return $result
}

proc budget_limit {pass name} {
    variable budget
    if {![dict exists $budget $pass $name]} {
        error "no budget of $name for pass $pass"
    }
    dict get $budget $pass $name
}

proc budget_text {pass name} {
    set limit [budget_limit $pass $name]
    if {![llength $limit]} {
        return "none"
    }
    lassign $limit kind value
    expr {$kind eq "max" ? "at most $value" : "at least $value"}
}

proc budget_verdict {pass name value} {
    set limit [budget_limit $pass $name]
    if {![llength $limit]} {
        return "-"
    }
    lassign $limit kind bound
    if {$kind eq "max"} {
        return [expr {$value <= $bound ? "met" : "missed"}]
    }
    expr {$value >= $bound ? "met" : "missed"}
}

# reading signoff sim

# The condition lines of signoff sim's output, as a dict from condition
# ("CORNER temp=T") to {shown more folder}: the figures on the line, the
# count that signoff cut from it, and the run folder.
proc console_conditions {output} {
    set runs [run_folder $output]
    set conditions [dict create]
    foreach line [split $output \n] {
        if {![regexp {^ac (\S+) temp=(\S+): (.*)$} $line -> corner temp rest]} continue
        set condition "$corner temp=$temp"
        if {[dict exists $conditions $condition]} {
            error "$condition is printed twice"
        }
        if {![regexp {^\w+=} $rest]} {
            error "no figures at $condition: $rest"
        }
        lassign [shown_figures $rest "at $condition" ac.] shown more
        dict set conditions $condition [list $shown $more [file join $runs ac ${corner}_temp_$temp]]
    }
    return $conditions
}

proc run_folder {output} {
    set runs ""
    foreach line [split $output \n] {
        regexp {; runs in (\S+)$} $line -> runs
    }
    if {$runs eq ""} {
        error "no run folder in the output"
    }
    return $runs
}

# Every condition's four figures from signoff sim's output and each run's
# post.log, as a dict from condition to a dict of figures.
proc pass_figures {output} {
    variable condition_count
    variable figure_names
    set figures [dict create]
    dict for {condition entry} [console_conditions $output] {
        lassign $entry shown more folder
        set log [file join $folder post.log]
        if {![file exists $log]} {
            error "no post.log at $condition in $folder"
        }
        # Signoff prints at most four decimals, so a small figure may
        # differ from the log by 5e-5, and the check allows 1e-4 beside
        # its relative bound.
        if {[catch {checked_figures $shown $more [log_figures [read_text $log] ac.] $figure_names ac. 1e-4} logged]} {
            error "$condition: $logged"
        }
        foreach name $figure_names {
            dict set figures $condition $name [dict get $logged $name]
        }
    }
    if {[dict size $figures] != $condition_count} {
        error "[dict size $figures] conditions, not $condition_count"
    }
    return $figures
}

# The mismatch lines of signoff sim's output, as a dict from group
# ("CORNER temp=T") to {ranges more}: the least and the greatest of each
# figure over the group's samples as signoff printed them, and the count of
# figures that signoff cut from the line. Signoff prints no line for a
# sample, and names one "CORNER temp=T sample N".
proc console_samples {output} {
    set groups [dict create]
    foreach line [split $output \n] {
        if {![regexp {^ac (\S+) temp=(\S+) mismatch: (.*)$} $line -> corner temp rest]} continue
        set group "$corner temp=$temp"
        if {[dict exists $groups $group]} {
            error "the mismatch at $group is printed twice"
        }
        if {![regexp {^\w+=} $rest]} {
            error "no figures at $group mismatch: $rest"
        }
        dict set groups $group [shown_ranges $rest "at $group mismatch"]
    }
    return $groups
}

# The figures of a mismatch line, "name=least..greatest(sigma s), ... and N
# more", as {ranges more}. A figure that every sample gave alike is printed
# as one value.
proc shown_ranges {rest where} {
    set more 0
    regexp {^(.*) and (\d+) more$} $rest -> rest more
    set ranges [dict create]
    foreach field [split $rest ,] {
        set field [string trim $field]
        if {![regexp {^(\w+)=(\S.*)$} $field -> name value]} {
            error "unparsed figure \"$field\" $where"
        }
        regexp {^(.*)\(sigma [^()]*\)$} $value -> value
        set dots [string first .. $value]
        if {$dots < 0} {
            set range [list $value $value]
        } else {
            set range [list [string range $value 0 [expr {$dots - 1}]] [string range $value [expr {$dots + 2}] end]]
        }
        foreach bound $range {
            if {![finite_number $bound]} {
                error "garbled value \"$value\" of ac.$name $where"
            }
        }
        dict set ranges $name $range
    }
    list $ranges $more
}

# Every sample's four figures from the output of signoff sim with samples
# and each sample run's post.log, as a dict from sample to a dict of
# figures. Each group must have run samples samples, and each figure's least
# and greatest over a group's logs must be those that signoff printed.
proc sample_figures {samples groups output} {
    variable figure_names
    set runs [run_folder $output]
    set found [console_samples $output]
    if {[dict size $found] != $groups} {
        error "[dict size $found] mismatch groups, not $groups"
    }
    set figures [dict create]
    dict for {group entry} $found {
        lassign $entry ranges more
        lassign [split $group] corner temp
        set prefix [file join $runs ac ${corner}_[string map {= _} $temp]_sample]
        set runs_found [llength [glob -nocomplain -types d ${prefix}_*]]
        if {$runs_found != $samples} {
            error "$runs_found sample runs at $group, not $samples"
        }
        set logged_by_sample [dict create]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set name "$group sample $sample"
            set log [file join ${prefix}_$sample post.log]
            if {![file exists $log]} {
                error "no post.log at $name in ${prefix}_$sample"
            }
            if {[catch {checked_figures {} [expr {[dict size $ranges] + $more}] [log_figures [read_text $log] ac.] $figure_names ac.} logged]} {
                error "$name: $logged"
            }
            dict set logged_by_sample $name $logged
            foreach figure $figure_names {
                dict set figures $name $figure [dict get $logged $figure]
            }
        }
        dict for {figure range} $ranges {
            set values {}
            dict for {name logged} $logged_by_sample {
                if {![dict exists $logged $figure]} {
                    error "ac.$figure is printed by signoff at $group mismatch but not in the log of $name"
                }
                lappend values [dict get $logged $figure]
            }
            set least [tcl::mathfunc::min {*}$values]
            set greatest [tcl::mathfunc::max {*}$values]
            # signoff rounds as on the condition lines
            foreach printed $range value [list $least $greatest] {
                if {abs($value - $printed) > 1e-4 * abs($value) + 1e-4} {
                    error "at $group mismatch ac.$figure runs from [join $range { to }] in signoff's line but from $least to $greatest in the logs"
                }
            }
        }
    }
    return $figures
}

# variants

# One pass's folder and configuration. The extracted passes carry copies of
# the extracted netlists, which the configuration takes as the role cells'
# subcircuits.
proc write_variant {folder pass cells texts} {
    variable path_schematic
    set pass_folder [file join $folder $pass]
    file delete -force $pass_folder
    file mkdir $pass_folder
    set cell_folder [file dirname $path_schematic]
    switch -- $pass {
        schematic {
            set schematic "build/spice/{cell}.spice"
        }
        extracted - extracted_ground {
            foreach cell $cells {
                set text [dict get $texts $cell]
                if {$pass eq "extracted_ground"} {
                    set text [ground_only $text]
                }
                write_text [file join $pass_folder cells $cell.spice] $text
            }
            set schematic [file join $pass_folder cells {{cell}.spice}]
        }
        lo_path {
            # Signoff reads lo_path from the .include in lo_tile.spice, in
            # that file's folder, and not from lo_path's [[cell]]. So the
            # tile's schematics are copied beside the extracted lo_path.
            set schematic "build/spice/{cell}.spice"
            set copies [file join $pass_folder cells]
            file mkdir $copies
            foreach path [glob -directory $cell_folder *.spice] {
                file copy $path $copies
            }
            write_text [file join $copies [file tail $path_schematic]] [dict get $texts lo_path]
            set cell_folder $copies
        }
        default {
            error "unknown pass $pass"
        }
    }
    set config [file join $pass_folder study.toml]
    write_text $config [tile_study_config $cells $schematic $cell_folder {name ac deck benches/ac.sp post "tclsh benches/ac_figures.tcl"}]
    return $config
}

# One run of signoff sim on a pass's configuration, its runs in folder name
# and its output in name.out, read by reader. signoff sim exits non-zero
# when a row is missed, which an extracted pass may well do, so its status
# is not read. The reader fails unless every run gave its four figures.
proc simulate {config name options reader label} {
    set pass_folder [file dirname $config]
    set runs [file join $pass_folder $name]
    catch {exec signoff sim $config ac {*}$options -j 4 --out $runs 2>@1} output
    write_text $runs.out $output
    if {[catch {{*}$reader $output} figures]} {
        error "pass $label: $figures\n$output"
    }
    return $figures
}

proc run_pass {folder pass cells texts} {
    set config [write_variant $folder $pass $cells $texts]
    simulate $config runs {--samples 0} pass_figures $pass
}

# The lo_path pass at every condition and at every mismatch sample, as a
# dict from lo_path and lo_path_mismatch to the figures of each.
proc run_path_pass {folder extracted cells} {
    variable sample_corner
    variable sample_count
    variable sample_group_count
    set text [path_text $extracted]
    set netlist [path_netlist $text]
    set config [write_variant $folder lo_path $cells [dict create lo_path $text]]
    set resistors [llength [dict get $netlist resistors]]
    set result [dict create]
    dict set result lo_path [simulate $config runs {--samples 0} [list path_figures $resistors] lo_path]
    dict set result lo_path_mismatch [simulate $config samples [list --corner $sample_corner --samples $sample_count] \
        [list sample_figures $sample_count $sample_group_count] lo_path_mismatch]
    return $result
}

# The figures of the lo_path pass's conditions. Each run's netlist must
# hold the extracted lo_path, its resistors counted, because a run on the
# schematic lo_path would give figures as well.
proc path_figures {resistors output} {
    set figures [pass_figures $output]
    set netlists [glob -nocomplain [file join [run_folder $output] ac * cells.spice]]
    if {![llength $netlists]} {
        error "no run netlist cells.spice in [run_folder $output]"
    }
    foreach path $netlists {
        set text [read_text $path]
        set start [string first "\n.subckt lo_path " $text]
        set end [string first "\n.ends lo_path" $text $start]
        if {$start < 0 || $end < 0} {
            error "$path holds no lo_path"
        }
        set found [llength [regexp -all -line -inline {^[Rr]\S*\s} [string range $text $start $end]]]
        if {$found != $resistors} {
            error "the lo_path of $path holds $found resistors, the extracted netlist $resistors"
        }
    }
    return $figures
}

# extraction

# Each built role cell must have been drawn with the units of lib/params.tcl,
# because the wiring table names that sizing. A role's parameters carry its
# name with res and cap spelled out, and pp_ dropped. The mixer quads take
# the mixer's finger width, length and fingers.
proc check_built {folder cells params} {
    set stale {}
    foreach cell $cells {
        set layout [file join $folder $cell.mag]
        if {![file exists $layout]} {
            error "no layout $layout; run make roles"
        }
        if {![regexp -line {^string lepus_parameters (\S+) (.*)$} [read_text $layout] -> generator options]} {
            error "$layout records no lepus_parameters"
        }
        if {[regexp {^mixer_[iq]$} $cell]} {
            set wanted quad
            set expected [list -w [param $params mixer_finger_width] -l [param $params mixer_length] \
                -fingers [param $params mixer_fingers]]
        } elseif {[regexp {^(?:pp_)?(\w+)_res$} $cell -> role]} {
            set wanted resarray
            set prefix ${role}_resistor
            set expected [list -units [param $params ${prefix}_units] \
                -l [param $params ${prefix}_unit_l] -w [param $params ${prefix}_unit_w]]
            if {[dict exists $params ${prefix}_series]} {
                lappend expected -connect [expr {[dict get $params ${prefix}_series] ? "series" : "parallel"}]
            }
        } elseif {[regexp {^(?:pp_)?(\w+)_cap$} $cell -> role]} {
            set wanted caparray
            set prefix ${role}_capacitor
            set side [param $params ${prefix}_unit_side]
            set expected [list -units [param $params ${prefix}_units] -w $side -l $side]
        } else {
            error "$cell is no resistor, capacitor or mixer role"
        }
        if {$generator ne $wanted} {
            lappend stale "$cell was built by $generator, not $wanted"
            continue
        }
        foreach {option value} $expected {
            set built [expr {[dict exists $options $option] ? [dict get $options $option] : "none"}]
            if {$built ne $value && !([string is double -strict $built] && $built == $value)} {
                lappend stale "$cell was built with $option $built, lib/params.tcl gives $value"
            }
        }
    }
    if {[llength $stale]} {
        error "[join $stale \n]\nrun make roles"
    }
}

proc param {params key} {
    if {![dict exists $params $key]} {
        error "lib/params.tcl has no $key"
    }
    dict get $params $key
}

# Old netlists are deleted first, so that a cell that signoff fails to
# extract cannot pass on a stale file. The netlists go to folder and
# signoff's logs to logs, by default build/extracted and signoff's own.
proc extract_cells {cells {folder ""} {logs ""}} {
    variable base_config
    variable extracted_folder
    if {$folder eq ""} {
        set folder $extracted_folder
    }
    foreach cell $cells {
        file delete [file join $folder $cell.spice]
    }
    set options [list --to $folder]
    if {$logs ne ""} {
        lappend options --out $logs
    }
    if {[catch {exec signoff extract $base_config {*}$options {*}$cells 2>@1} output]} {
        error "signoff extract failed: $output"
    }
}

proc read_extracted {folder cells} {
    set texts [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "no extracted netlist $path"
        }
        dict set texts $cell [read_text $path]
    }
    return $texts
}

proc parse_all {texts} {
    set netlists [dict create]
    dict for {cell text} $texts {
        if {[catch {parse_netlist $text} netlist]} {
            error "$cell: $netlist"
        }
        if {[dict get $netlist name] ne $cell} {
            error "the extracted netlist of $cell holds [dict get $netlist name]"
        }
        dict set netlists $cell $netlist
    }
    return $netlists
}

proc polyphase_cells {params} {
    set cells {}
    foreach kind {res cap} {
        for {set stage 1} {$stage <= [dict get $params stage_count]} {incr stage} {
            lappend cells pp_stage${stage}_$kind
        }
    }
    return $cells
}

# The coupling check on the extracted polyphase role cells in folder: fails
# with every coupling between two phase nets above its bound.
proc check_couplings {folder cells} {
    variable path_schematic
    variable params_file
    set params [read_params $params_file]
    set schematic [read_text $path_schematic]
    set netlists [parse_all [read_extracted $folder $cells]]
    set failures {}
    foreach cell $cells {
        lappend failures {*}[coupling_failures $cell [dict get $netlists $cell] \
            [instance_nets $schematic $cell] [branch_capacitance $cell $params]]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return [llength $cells]
}

# lo_path

# The study runs no pass without lo_path's.
proc check_path_layout {path} {
    if {![file exists $path]} {
        error "no layout $path; run make tile"
    }
}

# The extracted lo_path in folder, which must exist before its pass runs.
proc path_text {folder} {
    dict get [read_extracted $folder lo_path] lo_path
}

# The extracted lo_path, flat and with resistance. Its ports must follow
# cells/lo_path.spice, whose order the tile's instance line takes.
proc path_netlist {text} {
    variable path_schematic
    if {[catch {parse_subcircuit $text 1} netlist]} {
        error "lo_path: $netlist"
    }
    if {[dict get $netlist name] ne "lo_path"} {
        error "the extracted netlist of lo_path holds [dict get $netlist name]"
    }
    if {![llength [dict get $netlist resistors]]} {
        error "the extracted lo_path holds no resistor; it is extracted with parasitics = \"rc\""
    }
    set ports [schematic_ports [read_text $path_schematic] lo_path]
    if {[dict get $netlist ports] ne $ports} {
        error "the extracted lo_path has ports [dict get $netlist ports], $path_schematic has $ports"
    }
    return $netlist
}

proc schematic_ports {text cell} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "no .subckt $cell in the schematic"
}

# the net of a piece, NET__* in an "rc" extraction
proc piece_net {node} {
    set end [string first __ $node]
    expr {$end > 0 ? [string range $node 0 [expr {$end - 1}]] : $node}
}

# Couplings between two phase nets of a flat extracted netlist, every piece
# folded into its net and the capacitors between the same two nets added,
# as {a b farads} with a before b, greatest first. A phase net without a
# capacitor fails, because its couplings would go unseen.
proc path_couplings {netlist nodes} {
    set sums [dict create]
    set seen [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        set a [piece_net $a]
        set b [piece_net $b]
        dict set seen $a 1
        dict set seen $b 1
        if {$a eq $b || $a ni $nodes || $b ni $nodes} continue
        set key [lsort [list $a $b]]
        dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0) + $value}]
    }
    foreach node $nodes {
        if {![dict exists $seen $node]} {
            error "no capacitor on phase net $node of [dict get $netlist name]"
        }
    }
    set result {}
    dict for {key value} $sums {
        lappend result [list {*}$key $value]
    }
    lsort -real -decreasing -index 2 [lsort -index 0 [lsort -index 1 $result]]
}

# Pairs of phase nets that are the two ends of one branch, sorted: a
# resistor joins input m to output m and a capacitor output m to input
# m + 1. A coupling between them lies across the branch and adds to it.
proc branch_pairs {stages} {
    set inputs [list line_p line_p line_n line_n]
    set pairs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set outputs [sizing::stage_outputs $stage $stages]
        foreach input $inputs output $outputs next [concat [lrange $inputs 1 end] [lindex $inputs 0]] {
            lappend pairs [lsort [list $input $output]] [lsort [list $output $next]]
        }
        set inputs $outputs
    }
    lsort -unique $pairs
}

# Every coupling of lo_path between two phase nets that no branch joins,
# above the fraction of the last stage's branch.
proc path_coupling_failures {couplings branch stages} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set across [branch_pairs $stages]
    set failures {}
    foreach coupling $couplings {
        lassign $coupling a b value
        if {[list $a $b] in $across} continue
        if {$value > $bound} {
            lappend failures "lo_path: $a to $b [fF $value 4] fF, above [fF $bound 4] fF ([format %g [expr {100 * $coupling_fraction}]] % of [fF $branch] fF)"
        }
    }
    return $failures
}

# tables

proc pass_table {worst_by_pass} {
    variable figure_names
    set rows [list {pass figure worst at budget verdict}]
    dict for {pass worst} $worst_by_pass {
        foreach name $figure_names {
            lassign [dict get $worst $name] value condition
            lappend rows [list $pass ac.$name $value $condition [budget_text $pass $name] [budget_verdict $pass $name $value]]
        }
    }
    markdown $rows
}

proc wiring_rows {table} {
    set rows [list {node "to vss (fF)" contributions}]
    dict for {node entry} $table {
        lassign $entry total contributions
        set parts [lmap contribution $contributions {
            lassign $contribution cell port value
            string cat "$cell $port " [fF $value]
        }]
        lappend rows [list $node [fF $total] [join $parts {, }]]
    }
    markdown $rows
}

proc branch_rows {branches} {
    set rows [list {stage "in parallel with a branch capacitor (fF)"}]
    set stage 0
    foreach value $branches {
        lappend rows [list [incr stage] [fF $value]]
    }
    markdown $rows
}

# a coupling {a b tile_a tile_b farads} as its two table cells
proc coupling_cells {coupling} {
    if {![llength $coupling]} {
        return {none -}
    }
    lassign $coupling a b tile_a tile_b value
    list "[net_text $a $tile_a] to [net_text $b $tile_b]" [fF $value]
}

# The largest couplings of each role cell that lands on a polyphase node,
# and the rows in more after them.
proc coupling_rows {netlists schematic params nodes more} {
    variable coupling_fraction
    set rows [list {cell "largest between phases" fF bound verdict "largest within a group" fF}]
    foreach cell [placed_cells $schematic [dict keys $netlists]] {
        set nets [instance_nets $schematic $cell]
        set touches 0
        foreach net $nets {
            if {$net in $nodes} {
                set touches 1
            }
        }
        if {!$touches} continue
        set netlist [dict get $netlists $cell]
        set found [couplings $netlist $nets]
        set row [list $cell]
        set phase [lindex [dict get $found phase] 0]
        lappend row {*}[coupling_cells $phase]
        set value [expr {[llength $phase] ? [lindex $phase 4] : 0}]
        if {[regexp {^pp_stage\d+_(res|cap)$} $cell]} {
            set bound [expr {$coupling_fraction * [branch_capacitance $cell $params]}]
            lappend row [fF $bound] [expr {$value > $bound ? "over" : "within"}]
        } else {
            lappend row - -
        }
        lappend row {*}[coupling_cells [lindex [dict get $found group] 0]]
        lappend rows $row
    }
    markdown [concat $rows $more]
}

# lo_path's largest coupling between phase nets that no branch joins, and
# its largest across a branch, as a row of the coupling table
proc path_coupling_row {couplings branch stages} {
    variable coupling_fraction
    set bound [expr {$coupling_fraction * $branch}]
    set across [branch_pairs $stages]
    set between {}
    set within {}
    foreach coupling $couplings {
        lassign $coupling a b
        if {[list $a $b] in $across} {
            if {![llength $within]} {
                set within $coupling
            }
        } elseif {![llength $between]} {
            set between $coupling
        }
    }
    set row [list lo_path]
    if {[llength $between]} {
        lassign $between a b value
        lappend row "$a to $b" [fF $value] [fF $bound] [expr {$value > $bound ? "over" : "within"}]
    } else {
        lappend row none - [fF $bound] within
    }
    if {[llength $within]} {
        lassign $within a b value
        lappend row "$a to $b" [fF $value]
    } else {
        lappend row - -
    }
    return $row
}

proc sizing_header {path params} {
    set lines [list \
        "Generated by tclsh benches/role_study.tcl -wiring $path; do not edit." \
        "Wiring capacitance in fF from each polyphase node of the tile to vss, summed" \
        "over the role cells of cells/lo_path.spice as extracted by signoff extract," \
        "built from lib/params.tcl with the polyphase stages below, and the wiring in" \
        "parallel with each stage's branch capacitor. Routes and the quads' gate" \
        "tracks are not included."]
    for {set stage 1} {$stage <= [dict get $params stage_count]} {incr stage} {
        set connect [expr {[dict get $params stage${stage}_resistor_series] ? "series" : "parallel"}]
        lappend lines [format "stage %d resistor %s %s units of l %s um, capacitor %s units of side %s um" $stage \
            [dict get $params stage${stage}_resistor_units] $connect [dict get $params stage${stage}_resistor_unit_l] \
            [dict get $params stage${stage}_capacitor_units] [dict get $params stage${stage}_capacitor_unit_side]]
    }
    return $lines
}

proc main {arguments} {
    variable study_folder
    variable base_config
    variable params_file
    variable path_schematic
    variable path_layout
    variable extracted_folder
    variable passes

    set wiring_path ""
    foreach {option value} $arguments {
        if {$option ne "-wiring" || $value eq ""} {
            error "usage: tclsh benches/role_study.tcl ?-wiring PATH?"
        }
        set wiring_path $value
    }

    set params [read_params $params_file]
    set cells [config_cells $base_config]
    check_built build/mag $cells $params
    check_path_layout $path_layout
    extract_cells [list {*}$cells lo_path]
    set texts [read_extracted $extracted_folder $cells]
    set netlists [parse_all $texts]
    set schematic [read_text $path_schematic]

    # lo_path's couplings
    set stages [dict get $params stage_count]
    set nodes [sizing::polyphase_nodes $stages]
    set phase_pairs [path_couplings [path_netlist [path_text $extracted_folder]] $nodes]
    set last_branch [stage_branch $params $stages]
    set failures [path_coupling_failures $phase_pairs $last_branch $stages]

    # three passes on the role cells and two on lo_path
    set worst_by_pass [dict create]
    foreach pass $passes {
        dict set worst_by_pass $pass [pass_worst [run_pass $study_folder $pass $cells $texts]]
    }
    dict for {pass figures} [run_path_pass $study_folder $extracted_folder $cells] {
        dict set worst_by_pass $pass [pass_worst $figures]
    }

    # wiring and couplings
    set wiring [wiring_table $netlists $schematic $nodes]
    set branches [branch_wiring $netlists $schematic $stages]
    set couplings [coupling_rows $netlists $schematic $params $nodes [list [path_coupling_row $phase_pairs $last_branch $stages]]]
    set text "[pass_table $worst_by_pass]\n\n[wiring_rows $wiring]\n\n[branch_rows $branches]\n\n$couplings\n"
    write_text $study_folder/table.md $text
    puts -nonewline $text
    if {$wiring_path ne ""} {
        write_text $wiring_path [wiring_text $wiring $branches [sizing_header $wiring_path $params]]
        puts "\nwiring table written to $wiring_path"
    }
    if {[llength $failures]} {
        error "couplings between phase nets above the bound:\n[join $failures \n]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} problem]} {
        puts stderr "role_study: $problem"
        exit 1
    }
}
