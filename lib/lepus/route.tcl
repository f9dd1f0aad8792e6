namespace eval lepus {
    # Routing layers from the bottom, each {width space area cut} in nm and
    # nm^2, cut naming the via to the layer above. The values are the
    # drawing core's where it has them.
    variable route_layers [dict create \
        locali {170 170 56100 mcon} \
        metal1 {140 140 83000 via1} \
        metal2 {140 140 67600 via2} \
        metal3 {300 300 240000 via3} \
        metal4 {300 300 240000 via4} \
        metal5 {1600 1600 4000000 {}} \
    ]

    # Each via as {size below above}: Magic's contact size, which holds the
    # least enclosure on all four sides, then the side of a square pad of
    # the layer below and of the layer above that meets every enclosure
    # rule of the cut. mcon takes met1.5, via1 via.5a and met2.5, via2
    # via2.4a and met3.4, via3 via3.5 and met4.3, via4 met5.3.
    variable route_vias [dict create \
        mcon {170 170 290} \
        via1 {260 320 320} \
        via2 {280 370 330} \
        via3 {320 380 330} \
        via4 {1180 1180 1420} \
    ]
}

proc lepus::route_layer {layer} {
    variable route_layers
    if {![dict exists $route_layers $layer]} {
        error "lepus: $layer is no routing layer; use one of [join [dict keys $route_layers] {, }]"
    }
    return [dict get $route_layers $layer]
}

proc lepus::on_route_grid {what value} {
    if {![string is integer -strict $value]} {
        error "lepus: $what \"$value\" is not a whole number of nm"
    }
    if {$value % 5} {
        error "lepus: $what $value nm is off the 5 nm grid"
    }
}

# A wire on one layer through the points {x y x y ...}, each segment along x
# or y and reaching half the width past its ends, so that bends close.
proc lepus::wire {layer width points} {
    lassign [route_layer $layer] least
    on_route_grid width $width
    if {$width < $least} {
        error "lepus: a $layer wire of $width nm is below the least width $least nm"
    }
    if {$width % 10} {
        error "lepus: a wire of $width nm has its edges off the 5 nm grid; use an even multiple of 5 nm"
    }
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "lepus: a wire needs two or more points as x y pairs, not \"$points\""
    }
    foreach value $points {
        on_route_grid point $value
    }
    set half [expr {$width / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "lepus: the wire segment from ($x1, $y1) to ($x2, $y2) nm is neither along x nor along y"
        }
    }
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k [expr {$k + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Vias from one layer to another at (x, y), each with a square pad on the
# metals it joins. A pad between two vias also meets its layer's least
# area. The pads on the two end layers meet the enclosures only, and the
# wire that lands there gives the area. Pads on metal1 to metal4 are wider
# than a wire of the least width, so a stack there does not fit between
# tracks at the least pitch.
proc lepus::via_stack {from to x y} {
    variable route_layers
    variable route_vias
    on_route_grid x $x
    on_route_grid y $y
    route_layer $from
    route_layer $to
    set layers [dict keys $route_layers]
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    if {$low == $high} {
        error "lepus: a via stack from $from to $to joins no two layers"
    }
    set pads [dict create]
    set cuts {}
    for {set k $low} {$k < $high} {incr k} {
        set below [lindex $layers $k]
        set above [lindex $layers $k+1]
        set cut [lindex [dict get $route_layers $below] 3]
        lassign [dict get $route_vias $cut] size pad_below pad_above
        lappend cuts $cut $size
        if {[dict exists $pads $below]} {
            set pad_below [expr {max($pad_below, [dict get $pads $below])}]
        }
        dict set pads $below $pad_below
        dict set pads $above $pad_above
    }
    dict for {layer side} $pads {
        if {$layer ni [list [lindex $layers $low] [lindex $layers $high]]} {
            set area [lindex [dict get $route_layers $layer] 2]
            set side [expr {max($side, 10 * int(ceil(sqrt($area) / 10.0)))}]
        }
        square $layer $x $y $side
    }

    # cuts after the pads, so that no metal paints over a contact
    foreach {cut size} $cuts {
        square $cut $x $y $size
    }
}

# a square of side nm centred at (x, y), its edges on the 5 nm grid
proc lepus::square {layer x y side} {
    set side [expr {10 * int(ceil($side / 10.0))}]
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
