namespace eval lepus {
    # Routing layers from the bottom, each {width space area cut} in nm and
    # nm^2, cut naming the via to the layer above.
    variable route_layers [dict create \
        locali [list [rule li_width] [rule li_space] [rule li_area] mcon] \
        metal1 [list [rule m1_width] [rule m1_space] [rule m1_area] via1] \
        metal2 [list [rule m2_width] [rule m2_space] [rule m2_area] via2] \
        metal3 [list [rule m3_width] [rule m3_space] [rule m3_area] via3] \
        metal4 [list [rule m4_width] [rule m4_space] [rule m4_area] via4] \
        metal5 [list [rule m5_width] [rule m5_space] [rule m5_area] {}] \
    ]

    # Each via as {size cut below_all below_one above_all above_one}: Magic's
    # contact size, the cut, and the enclosure of the cut by the layer below
    # and the layer above on all sides and on two opposite sides. Where a
    # rule sets no enclosure on two sides, the one on all sides stands for it.
    variable route_vias [dict create \
        mcon [list [rule mcon] [rule mcon] [rule mcon_li] [rule mcon_li] [rule m1_side] [rule m1_end]] \
        via1 [list [rule via1] [rule via1_cut] [rule via1_m1] [rule via1_m1_end] [rule via1_m2] [rule via1_m2_end]] \
        via2 [list [rule via2] [rule via2_cut] [rule via2_m2] [rule via2_m2_end] [rule via2_m3] [rule via2_m3]] \
        via3 [list [rule via3] [rule via3_cut] [rule via3_m3] [rule via3_m3_end] [rule via3_m4] [rule via3_m4]] \
        via4 [list [rule via4] [rule via4_cut] [rule via4_m4] [rule via4_m4] [rule via4_m5] [rule via4_m5]] \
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

# Vias from one layer to another at (x, y), each with a pad on the metals
# it joins. A pad between two vias is square and meets its layer's least
# area. A pad on an end layer meets the enclosures only, and the wire that
# lands there gives the area. An end layer's axis, x or y, names the way its wire runs: the
# pad takes the larger enclosure along it and the smaller across it, and
# with no axis it is square.
proc lepus::via_stack {from to x y {from_axis ""} {to_axis ""}} {
    variable route_layers
    variable route_vias
    on_route_grid x $x
    on_route_grid y $y
    route_layer $from
    route_layer $to
    foreach axis [list $from_axis $to_axis] {
        if {$axis ni {"" x y}} {
            error "lepus: a pad axis is x, y or empty, not \"$axis\""
        }
    }
    set layers [dict keys $route_layers]
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    set axes [dict create $from $from_axis $to $to_axis]
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    if {$low == $high} {
        error "lepus: a via stack from $from to $to joins no two layers"
    }

    # pads as {width height}, grown by each cut they hold
    set pads [dict create]
    set cuts {}
    for {set k $low} {$k < $high} {incr k} {
        set below [lindex $layers $k]
        set above [lindex $layers $k+1]
        set cut [lindex [dict get $route_layers $below] 3]
        lassign [dict get $route_vias $cut] size hole below_all below_one above_all above_one
        lappend cuts $cut $size
        foreach layer [list $below $above] all [list $below_all $above_all] one [list $below_one $above_one] {
            set axis [expr {[dict exists $axes $layer] ? [dict get $axes $layer] : ""}]
            set across [expr {max($size, $hole + 2 * ($axis eq "" ? $one : $all))}]
            set along [expr {max($size, $hole + 2 * $one)}]
            set pad [expr {$axis eq "y" ? [list $across $along] : [list $along $across]}]
            if {$axis eq ""} {
                set pad [list $along $along]
            }
            if {[dict exists $pads $layer]} {
                lassign [dict get $pads $layer] width height
                set pad [list [expr {max($width, [lindex $pad 0])}] [expr {max($height, [lindex $pad 1])}]]
            }
            dict set pads $layer $pad
        }
    }
    dict for {layer pad} $pads {
        lassign $pad width height
        if {$layer ni [list [lindex $layers $low] [lindex $layers $high]]} {
            set least [expr {10 * int(ceil(sqrt([lindex [dict get $route_layers $layer] 2]) / 10.0))}]
            set width [expr {max($width, $height, $least)}]
            set height $width
        }
        centred $layer $x $y $width $height
    }

    # cuts after the pads, so that no metal paints over a contact
    foreach {cut size} $cuts {
        centred $cut $x $y $size $size
    }
}

# a box of width and height centred at (x, y), its edges on the 5 nm grid
proc lepus::centred {layer x y width height} {
    set half_width [expr {5 * int(ceil($width / 10.0))}]
    set half_height [expr {5 * int(ceil($height / 10.0))}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}
