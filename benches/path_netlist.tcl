# the layout library's point transform
namespace eval lepus {}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib lepus geometry.tcl]

# extracted netlists

# One subcircuit of signoff extract as a dict: name, ports, devices (the
# terminal nets of each X line), models (the model and a dict of the
# parameters of each X line, in the same order), capacitors ({net net farads} of each C
# line) and resistors ({net net ohms} of each R line, which only a netlist
# with resistance may hold). Anything else between .subckt and .ends fails.
proc parse_subcircuit {text resistance} {
    set netlist [dict create name "" ports {} devices {} models {} capacitors {} resistors {}]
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
                set parameters [dict create]
                foreach field [lrange $fields 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
                        dict set parameters $key $value
                    } elseif {[dict size $parameters]} {
                        error "unparsed device on line $number: $line"
                    } else {
                        lappend terminals $field
                    }
                }
                if {[llength $terminals] < 3} {
                    error "unparsed device on line $number: $line"
                }
                dict lappend netlist devices [lrange $terminals 0 end-1]
                dict lappend netlist models [list [lindex $terminals end] $parameters]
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

# A role cell's netlist, extracted with capacitance only unless resistance
# is set.
proc parse_netlist {text {resistance 0}} {
    set netlist [parse_subcircuit $text $resistance]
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

proc parse_all {texts {resistance 0}} {
    set netlists [dict create]
    dict for {cell text} $texts {
        if {[catch {parse_netlist $text $resistance} netlist]} {
            error "$cell: $netlist"
        }
        if {[dict get $netlist name] ne $cell} {
            error "the extracted netlist of $cell holds [dict get $netlist name]"
        }
        dict set netlists $cell $netlist
    }
    return $netlists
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

# node groups

# The place of a node along the signal: lo 0, the lines 1, stage k's
# outputs k + 1, and "" for a net that is no node.
proc node_index {net stages} {
    set index 0
    dict for {group nets} [sizing::node_groups $stages] {
        if {$net in $nets} {
            return $index
        }
        incr index
    }
    return ""
}

# positions of the pieces

# Every node of Magic's resistance network file (its rnode lines) with its
# position, keyed as signoff names the pieces after NET__: the node's name
# without its dots.
proc read_positions {text} {
    set positions [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match rnode* $line]} continue
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$} $line -> name x y]} {
            error "unparsed rnode on line $number: $line"
        }
        dict set positions [string map {. ""} $name] [list $x $y]
    }
    if {![dict size $positions]} {
        error "no rnode line"
    }
    return $positions
}

# The box of every cell placed in a Magic layout in the layout's units, as a
# dict from instance to {cell x1 y1 x2 y2}.
proc placed_boxes {text} {
    set boxes [dict create]
    set use ""
    set transform ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            use {
                if {[llength $fields] != 3} {
                    error "unparsed use on line $number: $line"
                }
                set use [lrange $fields 1 2]
                set transform ""
            }
            array {
                error "arrayed use on line $number, which the study does not place: $line"
            }
            transform {
                if {![llength $use] || [llength $fields] != 7} {
                    error "unparsed transform on line $number: $line"
                }
                set transform [lrange $fields 1 end]
            }
            box {
                if {![llength $use]} continue
                if {[llength $transform] != 6 || [llength $fields] != 5} {
                    error "unparsed box on line $number: $line"
                }
                set xs {}
                set ys {}
                lassign [lrange $fields 1 end] x1 y1 x2 y2
                foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
                    lassign [lepus::transform_point $transform $x $y] x y
                    lappend xs $x
                    lappend ys $y
                }
                lassign $use cell instance
                dict set boxes $instance [list $cell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                set use ""
            }
        }
    }
    if {![dict size $boxes]} {
        error "no placed cell"
    }
    return $boxes
}

# The place of each piece of the nets named: "capacitor INSTANCE" in a
# placed capacitor cell, "cell INSTANCE" in any other placed cell, "" on
# the routes. A net's own piece, named without a suffix, lies at its label
# on the routes.
proc piece_places {netlist nets positions boxes} {
    set places [dict create]
    set pieces {}
    foreach resistor [dict get $netlist resistors] {
        lappend pieces {*}[lrange $resistor 0 1]
    }
    foreach device [dict get $netlist devices] {
        lappend pieces {*}$device
    }
    foreach piece [lsort -unique $pieces] {
        if {[piece_net $piece] ni $nets} continue
        dict set places $piece [piece_place $piece $positions $boxes]
    }
    return $places
}

proc piece_place {piece positions boxes} {
    set end [string first __ $piece]
    if {$end < 0} {
        return ""
    }
    set key [string range $piece [expr {$end + 2}] end]
    if {![dict exists $positions $key]} {
        error "piece $piece has no position in the resistance network file"
    }
    lassign [dict get $positions $key] x y
    dict for {instance box} $boxes {
        lassign $box cell x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return [list [expr {[string match *_cap $cell] ? "capacitor" : "cell"}] $instance]
        }
    }
    return ""
}

# A resistor's share: cells when both pieces lie in one capacitor cell,
# other when both lie in one other placed cell, else routes.
proc resistor_share {places a b} {
    set place [dict get $places $a]
    if {$place eq "" || $place ne [dict get $places $b]} {
        return routes
    }
    expr {[lindex $place 0] eq "capacitor" ? "cells" : "other"}
}

# network reduction

# The admittance between two nodes of a network of edges {a b {re im}},
# every other node eliminated in turn, the one with the fewest neighbours
# first, so that the fill stays small on wiring.
proc reduced_admittance {edges first second} {
    set adjacent [dict create $first {} $second {}]
    foreach edge $edges {
        lassign $edge a b y
        if {$a eq $b} continue
        foreach {from to} [list $a $b $b $a] {
            set value [expr {[dict exists $adjacent $from $to] ? [dict get $adjacent $from $to] : {0.0 0.0}}]
            dict set adjacent $from $to [sizing::cadd $value $y]
        }
    }
    while {[dict size $adjacent] > 2} {
        set node ""
        set least Inf
        dict for {candidate neighbours} $adjacent {
            if {$candidate eq $first || $candidate eq $second} continue
            if {[dict size $neighbours] < $least} {
                set least [dict size $neighbours]
                set node $candidate
            }
        }
        set neighbours [dict get $adjacent $node]
        dict unset adjacent $node
        set total {0.0 0.0}
        dict for {other y} $neighbours {
            set total [sizing::cadd $total $y]
            dict unset adjacent $other $node
        }
        if {[sizing::cabs $total] == 0} continue
        set others [dict keys $neighbours]
        for {set i 0} {$i < [llength $others]} {incr i} {
            set a [lindex $others $i]
            set ya [dict get $neighbours $a]
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set b [lindex $others $j]
                set y [sizing::cdiv [sizing::cmul $ya [dict get $neighbours $b]] $total]
                foreach {from to} [list $a $b $b $a] {
                    set value [expr {[dict exists $adjacent $from $to] ? [dict get $adjacent $from $to] : {0.0 0.0}}]
                    dict set adjacent $from $to [sizing::cadd $value $y]
                }
            }
        }
    }
    expr {[dict exists $adjacent $first $second] ? [dict get $adjacent $first $second] : {0.0 0.0}}
}

# The resistance between two sets of pieces, each set joined into one
# node, over resistors {a b ohms}. A piece in both sets makes it zero.
proc joined_resistance {resistors upstream downstream} {
    foreach piece $upstream {
        if {$piece in $downstream} {
            return 0.0
        }
    }
    set edges {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        foreach side {a b} {
            if {[set $side] in $upstream} {
                set $side <upstream>
            } elseif {[set $side] in $downstream} {
                set $side <downstream>
            }
        }
        lappend edges [list $a $b [list [expr {1.0 / $ohms}] 0.0]]
    }
    set conductance [lindex [reduced_admittance $edges <upstream> <downstream>] 0]
    if {$conductance <= 0} {
        error "no resistive path between [lindex $upstream 0] and [lindex $downstream 0]"
    }
    expr {1.0 / $conductance}
}

# A device's kind by its model: resistor, capacitor or mos.
proc device_kind {model} {
    switch -glob -- $model {
        *res_* {return resistor}
        *cap_* {return capacitor}
        *fet_* {return mos}
    }
    error "unknown device model $model"
}

# The pieces of net where devices attach, as {upstream downstream}. A
# resistor or capacitor whose other end lies on a node nearer lo is
# upstream, one whose other end lies nearer the gates downstream, a MOS
# gate is downstream, and lo's own piece, its port, is upstream of lo.
# Devices whose other end is no node (the isolation resistors, inner nets
# of a series chain) are on neither side.
proc terminal_sides {netlist net stages} {
    set index [node_index $net $stages]
    if {$index eq ""} {
        error "$net is no node"
    }
    set upstream [expr {$index == 0 ? [list $net] : {}}]
    set downstream {}
    foreach terminals [dict get $netlist devices] model [dict get $netlist models] {
        switch -- [device_kind [lindex $model 0]] {
            mos {
                if {[piece_net [lindex $terminals 1]] eq $net} {
                    lappend downstream [lindex $terminals 1]
                }
            }
            default {
                lassign $terminals one two
                foreach {this other} [list $one $two $two $one] {
                    if {[piece_net $this] ne $net} continue
                    set far [node_index [piece_net $other] $stages]
                    if {$far eq "" || $far == $index} continue
                    if {$far < $index} {
                        lappend upstream $this
                    } else {
                        lappend downstream $this
                    }
                }
            }
        }
    }
    if {![llength $upstream]} {
        error "net $net touches no device upstream"
    }
    if {![llength $downstream]} {
        error "net $net touches no device downstream"
    }
    list [lsort -unique $upstream] [lsort -unique $downstream]
}

# The resistors whose both pieces lie on net. One that joins net to another
# net fails.
proc net_resistors {netlist net} {
    set found {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b
        set nets [list [piece_net $a] [piece_net $b]]
        if {$net ni $nets} continue
        if {[lindex $nets 0] ne [lindex $nets 1]} {
            error "a resistor joins $a to $b"
        }
        lappend found $resistor
    }
    return $found
}

# The effective resistance of net between its upstream and its downstream
# devices, each side's terminals joined. With places, the resistors inside
# each placed cell are shorted, which leaves the routes' share.
proc net_resistance {netlist net stages {places {}}} {
    lassign [terminal_sides $netlist $net $stages] upstream downstream
    set resistors [net_resistors $netlist $net]
    if {![dict size $places]} {
        return [joined_resistance $resistors $upstream $downstream]
    }
    set parent [dict create]
    set kept {}
    foreach resistor $resistors {
        lassign $resistor a b
        if {[resistor_share $places $a $b] ne "routes"} {
            union_pieces parent $a $b
        } else {
            lappend kept $resistor
        }
    }
    set kept [lmap resistor $kept {
        lassign $resistor a b ohms
        list [piece_root $parent $a] [piece_root $parent $b] $ohms
    }]
    joined_resistance $kept [lsort -unique [lmap piece $upstream {piece_root $parent $piece}]] \
        [lsort -unique [lmap piece $downstream {piece_root $parent $piece}]]
}

proc union_pieces {parentName a b} {
    upvar 1 $parentName parent
    set a [piece_root $parent $a]
    set b [piece_root $parent $b]
    if {$a eq $b} return
    # a net's own piece stays the root, so that ports keep their names
    if {[string first __ $a] >= 0 && [string first __ $b] < 0} {
        dict set parent $a $b
    } else {
        dict set parent $b $a
    }
}

proc piece_root {parent piece} {
    while {[dict exists $parent $piece] && [dict get $parent $piece] ne $piece} {
        set piece [dict get $parent $piece]
    }
    return $piece
}

# role cells' resistance

# The real part of the impedance at port of a capacitor role cell's rc
# netlist at frequency, every other net grounded: the wire resistance of
# the port's plate with each unit weighted by its current. capacitance is a
# command that gives a capacitor device's farads from its parameters.
proc port_resistance {netlist port frequency capacitance} {
    set w [expr {2 * acos(-1) * $frequency}]
    set edges {}
    set seen 0
    foreach resistor [net_resistors $netlist $port] {
        lassign $resistor a b ohms
        lappend edges [list $a $b [list [expr {1.0 / $ohms}] 0.0]]
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        set on [list [expr {[piece_net $a] eq $port}] [expr {[piece_net $b] eq $port}]]
        if {$on eq {1 0}} {
            lappend edges [list $a <ground> [list 0.0 [expr {$w * $farads}]]]
        } elseif {$on eq {0 1}} {
            lappend edges [list $b <ground> [list 0.0 [expr {$w * $farads}]]]
        }
    }
    foreach terminals [dict get $netlist devices] model [dict get $netlist models] {
        set on [lsearch -all -inline [lmap piece $terminals {expr {[piece_net $piece] eq $port}}] 1]
        if {![llength $on]} continue
        if {[device_kind [lindex $model 0]] ne "capacitor"} {
            error "port $port of [dict get $netlist name] reaches a [lindex $model 0]"
        }
        lassign $terminals one two
        if {[piece_net $one] eq $port && [piece_net $two] eq $port} continue
        set piece [expr {[piece_net $one] eq $port ? $one : $two}]
        lappend edges [list $piece <ground> [list 0.0 [expr {$w * [{*}$capacitance [lindex $model 1]]}]]]
        set seen 1
    }
    if {!$seen} {
        error "port $port of [dict get $netlist name] reaches no capacitor"
    }
    set y [reduced_admittance $edges $port <ground>]
    if {[sizing::cabs $y] == 0} {
        error "port $port of [dict get $netlist name] has no path to its capacitors"
    }
    lindex [sizing::cdiv {1.0 0.0} $y] 0
}

# The resistance of every port of a capacitor role cell's rc netlist that
# lands on a node, as a dict from tile net to {port ohms}.
proc cell_resistance {netlist nets stages frequency capacitance} {
    set result [dict create]
    dict for {port tile} [port_nets $netlist $nets] {
        if {[node_index $tile $stages] eq ""} continue
        dict lappend result $tile [list $port [port_resistance $netlist $port $frequency $capacitance]]
    }
    return $result
}

# node figures

# The capacitance from net to ground, vss unless named, in a flat netlist.
proc ground_capacitance {netlist net {ground vss}} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        foreach {this other} [list $a $b $b $a] {
            if {[piece_net $this] eq $net && [piece_net $other] eq $ground} {
                set total [expr {$total + $farads}]
            }
        }
    }
    return $total
}

# Every node's figures in the flat lo_path, as a dict from net to c_cells
# and c_routes (F), r_cells, r_routes and r_between (ohm). The cells' share
# of the ground capacitance is the role cells' own, from cell_farads (a
# dict from net to F), and the routes' share the rest. r_cells is the sum
# of the capacitor cells' port resistances on the net from cell_ohms, a
# dict from net to ohms, with 0 where none lands. r_routes is the
# resistance between the devices with every placed cell's resistors
# shorted, and r_between the same as extracted.
proc node_figures {netlist places cell_farads cell_ohms stages} {
    set figures [dict create]
    dict for {group nets} [sizing::node_groups $stages] {
        foreach net $nets {
            set total [ground_capacitance $netlist $net]
            if {$total == 0} {
                error "no capacitance to vss on $net"
            }
            if {![dict exists $cell_farads $net]} {
                error "no role cell's capacitance on $net"
            }
            set cells [dict get $cell_farads $net]
            set ohms [expr {[dict exists $cell_ohms $net] ? [dict get $cell_ohms $net] : 0.0}]
            dict set figures $net [dict create c_cells $cells c_routes [expr {$total - $cells}] \
                r_cells $ohms r_routes [net_resistance $netlist $net $stages $places] \
                r_between [net_resistance $netlist $net $stages]]
        }
    }
    return $figures
}

# The greatest of each figure over a group's nets.
proc group_figures {figures stages} {
    set result [dict create]
    dict for {group nets} [sizing::node_groups $stages] {
        foreach net $nets {
            dict for {name value} [dict get $figures $net] {
                if {![dict exists $result $group $name] || $value > [dict get $result $group $name]} {
                    dict set result $group $name $value
                }
            }
        }
    }
    return $result
}

# scaling

# The factors of -scale arguments GROUP[.SHARE]:KIND:FACTOR, as a dict from
# {group share kind} to the product of the factors given. A group is one of
# node_groups or all, a share cells or routes, a kind c (ground
# capacitance) or r (series resistance). Without a share every resistor of
# the group's nets scales, the resistor cells' and quads' tracks (share
# other) too. The group coupling with the kind value scales the coupling
# capacitors' units.
proc parse_scales {specs stages} {
    set groups [dict keys [sizing::node_groups $stages]]
    set factors [dict create]
    foreach spec $specs {
        if {![regexp {^([a-z0-9_]+)(?:\.([a-z]+))?:([a-z]+):(\S+)$} $spec -> group share kind factor]} {
            error "unparsed scale $spec, not GROUP\[.SHARE\]:KIND:FACTOR"
        }
        if {![finite_number $factor] || $factor < 0} {
            error "the factor of $spec is no number of 0 or more"
        }
        if {$group eq "coupling"} {
            if {$kind ne "value" || $share ne ""} {
                error "the coupling capacitors scale by coupling:value:FACTOR only: $spec"
            }
            dict set factors {coupling {} value} [expr {[factor $factors {coupling {} value}] * $factor}]
            continue
        }
        if {$group ne "all" && $group ni $groups} {
            error "unknown group $group in $spec; the groups are [join [concat $groups all coupling] {, }]"
        }
        if {$share ni {"" cells routes}} {
            error "unknown share $share in $spec; the shares are cells and routes"
        }
        if {$kind ni {c r}} {
            error "unknown kind $kind in $spec; the kinds are c and r"
        }
        set parts [expr {$share ne "" ? [list $share] : $kind eq "r" ? {cells routes other} : {cells routes}}]
        foreach name [expr {$group eq "all" ? $groups : [list $group]}] {
            foreach part $parts {
                set key [list $name $part $kind]
                dict set factors $key [expr {[factor $factors $key] * $factor}]
            }
        }
    }
    return $factors
}

proc factor {factors key} {
    expr {[dict exists $factors $key] ? [dict get $factors $key] : 1.0}
}

# The flat lo_path text with its parasitics scaled. Each resistor within
# one net takes the factor of its group and share, and a factor of 0 joins
# its two pieces. Magic lumps a net's ground capacitance on a few pieces, so
# no capacitor belongs to the cells or the routes. Every capacitor from a
# node to vss therefore takes the factor that moves the node's total by
# the shares given in shares, a dict from net to {cells routes} in F. The
# coupling capacitors' square units take the side that scales their value,
# with the kit's edge extension dw (um).
proc scale_netlist {text factors places shares stages dw} {
    set group_of [dict create]
    dict for {group nets} [sizing::node_groups $stages] {
        foreach net $nets {
            dict set group_of $net $group
        }
    }
    set ground [dict create]
    dict for {net group} $group_of {
        lassign [dict get $shares $net] cells routes
        set total [expr {$cells + $routes}]
        set scaled [expr {$cells * [factor $factors [list $group cells c]] + $routes * [factor $factors [list $group routes c]]}]
        dict set ground $net [expr {$total == 0 ? 1.0 : $scaled / $total}]
    }
    set coupling [factor $factors {coupling {} value}]
    set lines {}
    set parent [dict create]
    foreach entry [joined_lines $text] {
        set line [lindex $entry 1]
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $fields 0] 0]]
        if {$first eq "r" && [llength $fields] == 4} {
            lassign $fields name a b ohms
            set net [piece_net $a]
            if {$net eq [piece_net $b] && [dict exists $group_of $net]} {
                set scale [factor $factors [list [dict get $group_of $net] [resistor_share $places $a $b] r]]
                if {$scale == 0} {
                    union_pieces parent $a $b
                    continue
                }
                if {$scale != 1} {
                    set line "$name $a $b [format %.6g [expr {[spice_number $ohms] * $scale}]]"
                }
            }
        } elseif {$first eq "c" && [llength $fields] == 4} {
            lassign $fields name a b farads
            foreach {this other} [list $a $b $b $a] {
                set net [piece_net $this]
                if {![dict exists $group_of $net] || [piece_net $other] ne "vss"} continue
                set scale [dict get $ground $net]
                if {$scale == 0} {
                    set line ""
                } elseif {$scale != 1} {
                    set line "$name $a $b [format %.6g [expr {[spice_number $farads] * $scale}]]"
                }
                break
            }
            if {$line eq ""} continue
        } elseif {$first eq "x" && $coupling != 1 && [string match *cap_mim* $line]} {
            set nets [lmap field [lrange $fields 1 2] {piece_net $field}]
            if {[lsort [lmap net $nets {expr {[dict exists $group_of $net] ? [dict get $group_of $net] : ""}}]] eq {lines lo}} {
                set line [join [lmap field $fields {
                    if {[regexp {^([wl])=(\S+)$} $field -> key side]} {
                        format %s=%.4f $key [expr {sqrt($coupling) * ($side + $dw) - $dw}]
                    } else {
                        set field
                    }
                }]]
            }
        }
        lappend lines $line
    }
    if {![dict size $parent]} {
        return [join $lines \n]
    }

    # pieces joined by a resistor of factor 0 take one name
    set renamed {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $fields 0] 0]]
        if {$first ni {r c x}} {
            lappend renamed $line
            continue
        }
        set fields [lmap field $fields {
            expr {[string first = $field] < 0 ? [piece_root $parent $field] : $field}
        }]
        if {$first in {r c} && [lindex $fields 1] eq [lindex $fields 2]} continue
        lappend renamed [join $fields]
    }
    return [join $renamed \n]
}
