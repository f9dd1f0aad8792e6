package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set out [file join $::scratch route]
set route_names {locali metal1 metal2 metal3 metal4 metal5}

proc least_width {layer} {
    lindex [lepus::route_layer $layer] 0
}

# The length from a stack's centre that a wire of the least width needs for
# the least area of its layer on its own, without the pad below it.
proc least_run {layer} {
    lassign [lepus::route_layer $layer] width space area
    set length [expr {int(ceil(double($area) / $width)) - $width}]
    expr {max(10 * int(ceil($length / 10.0)), 0)}
}

# the error count of Magic's full DRC on the cell being edited, with the
# rules broken when there are any
proc drc_report {} {
    set count [drc_errors]
    if {$count} {
        return "$count errors: [drc listall why]"
    }
    return 0
}

# A stack at the origin, the wire on the lower layer leaving it towards
# negative x or y and the wire on the upper layer towards positive.
proc stack_with_wires {from to axis x y} {
    lepus::via_stack $from $to $x $y
    foreach layer [list $from $to] sign {-1 1} {
        set reach [expr {$sign * [least_run $layer]}]
        if {$axis eq "x"} {
            set end [list [expr {$x + $reach}] $y]
        } else {
            set end [list $x [expr {$y + $reach}]]
        }
        lepus::wire $layer [least_width $layer] [list $x $y {*}$end]
    }
}

proc stack_drc {from to} {
    set result {}
    foreach axis {x y} {
        lepus::start_cell route_stack_${from}_${to}_$axis
        stack_with_wires $from $to $axis 0 0
        lappend result $axis [drc_report]
    }
    return $result
}

proc route_label {name layer x y} {
    box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
    label $name c $layer
}

# A stack at (x, y) with wires along y, each labelled at its far end as
# prefix BOTTOM and prefix TOP.
proc labelled_stack {from to x y {prefix ""}} {
    stack_with_wires $from $to y $x $y
    route_label ${prefix}BOTTOM $from $x [expr {$y - [least_run $from]}]
    route_label ${prefix}TOP $to $x [expr {$y + [least_run $to]}]
}

# The nodes of a flat .ext, each as its names joined by +, the substrate
# left out. equiv lines join two names of one node.
proc ext_nets {path} {
    set parent [dict create]
    foreach line [lepus::file_lines $path extraction] {
        if {[regexp {^node\s} $line]} {
            if {![regexp {^node\s+"([^"]+)"\s} $line -> name]} {
                error "unparsed node line in $path: $line"
            }
            dict set parent $name $name
        } elseif {[regexp {^equiv\s} $line]} {
            if {![regexp {^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$} $line -> first second]} {
                error "unparsed equiv line in $path: $line"
            }
            dict set parent [route_root $parent $second] [route_root $parent $first]
        } elseif {[regexp {^(use|device|fet)\s} $line]} {
            error "$path holds more than wires: $line"
        }
    }
    set nets [dict create]
    foreach name [dict keys $parent] {
        dict lappend nets [route_root $parent $name] $name
    }
    lsort [lmap names [dict values $nets] {join [lsort $names] +}]
}

proc route_root {parent name} {
    if {![dict exists $parent $name]} {
        return $name
    }
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
        if {![dict exists $parent $name]} break
    }
    return $name
}

proc extracted_nets {cell} {
    global out
    lepus::save_cell $cell $out/mag
    ext_nets [lepus::extract_cell $out/mag/$cell.mag $out/ext]
}

# every pair of routing layers, lower first
set route_pairs {}
for {set low 0} {$low < [llength $route_names]} {incr low} {
    for {set high [expr {$low + 1}]} {$high < [llength $route_names]} {incr high} {
        lappend route_pairs [lindex $route_names $low] [lindex $route_names $high]
    }
}

test route-pairs-1 {the six routing layers give fifteen pairs} {
    expr {[llength $route_pairs] / 2}
} 15

foreach {from to} $route_pairs {
    test route-stack-$from-$to "a stack from $from to $to, least wires along x and along y, is clean in Magic's full rules" {
        stack_drc $from $to
    } {x 0 y 0}
}

test route-stack-reversed {a stack named from the top layer down is clean} {
    lepus::start_cell route_stack_reversed
    lepus::via_stack metal4 locali 0 0
    lepus::wire metal4 [least_width metal4] [list 0 0 [least_run metal4] 0]
    lepus::wire locali [least_width locali] [list 0 0 -[least_run locali] 0]
    drc_report
} 0

# The end pads hold the enclosures only, so a stack without its wires breaks
# the least area on local interconnect and metal3, whose pads are smallest.
test route-stack-bare {a stack without wires breaks the least area of its end layers} {
    lepus::start_cell route_stack_bare
    lepus::via_stack locali metal3 0 0
    drc_errors
    lsort [lmap {why boxes} [drc listall why] {set why}]
} {{Local interconnect minimum area < 2244 (li.6)} {Metal3 minimum area < 9600 (met3.6)}}

foreach layer $route_names {
    test route-bends-$layer "a $layer wire of the least width with two bends is clean" {
        lepus::start_cell route_bends_$layer
        lepus::wire $layer [least_width $layer] {0 0 4000 0 4000 4000 8000 4000}
        drc_report
    } 0
}

test route-bends-wide {a wire wider than the least, off the origin and bent back, is clean} {
    lepus::start_cell route_bends_wide
    lepus::wire metal2 400 {-1005 -1005 3005 -1005 3005 2995 -2005 2995}
    drc_report
} 0

# each stack between layers that are not neighbours in a cell of its own
foreach {from to} $route_pairs {
    if {[lsearch $route_names $to] - [lsearch $route_names $from] < 2} continue
    test route-net-$from-$to "a stack from $from to $to extracts as one net" {
        lepus::start_cell route_net_${from}_$to
        labelled_stack $from $to 0 0
        extracted_nets route_net_${from}_$to
    } BOTTOM+TOP
}

test route-net-apart {two stacks drawn apart extract as two nets} {
    lepus::start_cell route_net_apart
    labelled_stack locali metal4 0 0 A_
    labelled_stack locali metal4 10000 0 B_
    extracted_nets route_net_apart
} {A_BOTTOM+A_TOP B_BOTTOM+B_TOP}

test route-net-open {a stack without its via2 extracts as two nets} {
    with_procedure centred {layer x y width height} {
        if {$layer ne "via2"} {
            saved_centred $layer $x $y $width $height
        }
    } {
        lepus::start_cell route_net_open
        labelled_stack metal1 metal5 0 0
    }
    extracted_nets route_net_open
} {BOTTOM TOP}

# refusals
test route-refuse-point {a point off the 5 nm grid is refused} -body {
    lepus::wire metal1 140 {0 0 1002 0}
} -returnCodes error -result {lepus: point 1002 nm is off the 5 nm grid}

test route-refuse-fraction {a point that is no whole number of nm is refused} -body {
    lepus::wire metal1 140 {0 0 1000.5 0}
} -returnCodes error -result {lepus: point "1000.5" is not a whole number of nm}

test route-refuse-stack-point {a stack off the 5 nm grid is refused} -body {
    lepus::via_stack metal1 metal2 0 1002
} -returnCodes error -result {lepus: y 1002 nm is off the 5 nm grid}

test route-refuse-width-grid {a width off the 5 nm grid is refused} -body {
    lepus::wire metal3 302 {0 0 1000 0}
} -returnCodes error -result {lepus: width 302 nm is off the 5 nm grid}

test route-refuse-width-odd {a width of an odd multiple of 5 nm is refused} -body {
    lepus::wire metal1 175 {0 0 1000 0}
} -returnCodes error -result {lepus: a wire of 175 nm has its edges off the 5 nm grid; use an even multiple of 5 nm}

test route-refuse-width-least {a width below the layer's least is refused} -body {
    lepus::wire metal5 1590 {0 0 5000 0}
} -returnCodes error -result {lepus: a metal5 wire of 1590 nm is below the least width 1600 nm}

test route-refuse-width-least-locali {a local interconnect width just below its least is refused} -body {
    lepus::wire locali 160 {0 0 1000 0}
} -returnCodes error -result {lepus: a locali wire of 160 nm is below the least width 170 nm}

test route-refuse-diagonal {a diagonal segment is refused} -body {
    lepus::wire metal2 140 {0 0 1000 0 2000 500}
} -returnCodes error -result {lepus: the wire segment from (1000, 0) to (2000, 500) nm is neither along x nor along y}

test route-refuse-single {a single point is refused} -body {
    lepus::wire metal2 140 {0 0}
} -returnCodes error -result {lepus: a wire needs two or more points as x y pairs, not "0 0"}

test route-refuse-odd-count {a point without its y is refused} -body {
    lepus::wire metal2 140 {0 0 1000}
} -returnCodes error -result {lepus: a wire needs two or more points as x y pairs, not "0 0 1000"}

test route-refuse-metal7 {a wire on metal7 is refused} -body {
    lepus::wire metal7 300 {0 0 1000 0}
} -returnCodes error -result {lepus: metal7 is no routing layer; use one of locali, metal1, metal2, metal3, metal4, metal5}

test route-refuse-poly {a wire on poly is refused} -body {
    lepus::wire poly 150 {0 0 1000 0}
} -returnCodes error -result {lepus: poly is no routing layer; use one of locali, metal1, metal2, metal3, metal4, metal5}

test route-refuse-stack-poly {a stack from poly is refused} -body {
    lepus::via_stack poly metal1 0 0
} -returnCodes error -result {lepus: poly is no routing layer; use one of locali, metal1, metal2, metal3, metal4, metal5}

test route-refuse-stack-metal7 {a stack to metal7 is refused} -body {
    lepus::via_stack metal1 metal7 0 0
} -returnCodes error -result {lepus: metal7 is no routing layer; use one of locali, metal1, metal2, metal3, metal4, metal5}

test route-refuse-stack-same {a stack from a layer to itself is refused} -body {
    lepus::via_stack metal3 metal3 0 0
} -returnCodes error -result {lepus: a via stack from metal3 to metal3 joins no two layers}

cleanupTests
