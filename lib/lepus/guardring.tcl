# Ring of substrate tap around the inner box {x1 y1 x2 y2} (nm): diffusion,
# contacts, local interconnect and metal1, each a closed loop. Returns the
# outer box.
proc lepus::ring {inner tap contact} {
    lassign $inner x1 y1 x2 y2
    set band [rule tap_width]
    set half [expr {$band / 2}]
    set X1 [expr {$x1 - $band}]
    set Y1 [expr {$y1 - $band}]
    set X2 [expr {$x2 + $band}]
    set Y2 [expr {$y2 + $band}]

    foreach {layer inset} [list $tap 0 locali [expr {($band - [rule tap_li]) / 2}] \
                               metal1 [expr {($band - [rule tap_m1]) / 2}]] {
        rect $layer [expr {$X1 + $inset}] [expr {$Y1 + $inset}] [expr {$X2 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$X1 + $inset}] [expr {$y2 + $inset}] [expr {$X2 - $inset}] [expr {$Y2 - $inset}]
        rect $layer [expr {$X1 + $inset}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}]
        rect $layer [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$X2 - $inset}] [expr {$y2 + $inset}]
    }

    # tap contacts, then mcon inside the metal1 band; the sides stop a cut
    # space short of the rows
    set m1_inset [expr {($band - [rule tap_m1]) / 2 + [rule m1_side]}]
    foreach {layer size space inset} [list \
            $contact [rule contact] [rule contact_space] [expr {($band - [rule contact]) / 2}] \
            mcon [rule mcon] [rule mcon_space] $m1_inset] {
        set reach [expr {$half - $size / 2 - $space}]
        foreach y [list [expr {$Y1 + $half}] [expr {$y2 + $half}]] {
            cut_line $layer x $y [expr {$X1 + $inset}] [expr {$X2 - $inset}] $size $space
        }
        foreach x [list [expr {$X1 + $half}] [expr {$x2 + $half}]] {
            cut_line $layer y $x [expr {$y1 - $reach}] [expr {$y2 + $reach}] $size $space
        }
    }
    return [list $X1 $Y1 $X2 $Y2]
}

# Metal2 tracks of B at each y across a ring whose inner box spans x1 to
# x2, each on a via1 to the ring's metal1 at both sides.
proc lepus::ring_tracks {x1 x2 ys} {
    set band [expr {[rule tap_width] / 2}]
    set half [expr {[rule via1] / 2}]
    set reach [expr {$half + [rule via1_end]}]
    foreach y $ys {
        set left [expr {$x1 - $band}]
        set right [expr {$x2 + $band}]
        via1 $left $y
        via1 $right $y
        rect metal2 [expr {$left - $reach}] [expr {$y - $half}] [expr {$right + $reach}] [expr {$y + $half}]
    }
}

# A well over a tap ring's outer box, and a p+ substrate ring outside it.
# Returns {outer y1}: the substrate ring's outer box and its inner bottom.
proc lepus::well_rings {well outer} {
    lassign $outer x1 y1 x2 y2
    set grow [rule well_tap]
    set space [expr {$grow + [rule well_substrate]}]
    rect $well [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    set inner [list [expr {$x1 - $space}] [expr {$y1 - $space}] [expr {$x2 + $space}] [expr {$y2 + $space}]]
    return [list [ring $inner psubdiff psc] [lindex $inner 1]]
}

# Label a port on the metal1 of a ring's left side, from y up; outer is the
# box that lepus::ring returns.
proc lepus::ring_pin {name outer y index} {
    set left [expr {[lindex $outer 0] + ([rule tap_width] - [rule tap_m1]) / 2}]
    pin $name metal1 $left $y [expr {$left + [rule tap_m1]}] [expr {$y + [rule tap_m1]}] $index
}

# Label a port on layer over the box (nm); ports are numbered in call order.
proc lepus::pin {name layer x1 y1 x2 y2 index} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    label $name c $layer
    port make $index
}

# Public generator: a closed tap ring around a box given in um in the cell
# being edited, its metal1 labelled as a port. -tap p draws a p+ substrate
# ring. -tap n draws an n+ well-tap ring in an n-well that covers the box,
# and a p+ substrate ring outside the well labelled -substrate. Returns the
# outer box of the outermost ring.
proc lepus::guardring {args} {
    set o [options {box "" tap p port B substrate SUB index 1 kit sky130A} {box tap port substrate index kit} $args]
    validate_kit [dict get $o kit]
    set index [count index [dict get $o index] 1]
    set box [dict get $o box]
    if {[llength $box] != 4} {
        error "lepus: -box \"$box\" needs four coordinates"
    }
    set inner [lmap value $box {nm box $value 0}]
    lassign $inner x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "lepus: -box \"$box\" is empty"
    }
    set tap [dict get $o tap]
    if {$tap ni {p n}} {
        error "lepus: -tap $tap is unknown; use p or n"
    }
    units internal
    snap internal
    if {$tap eq "p"} {
        set outer [ring $inner psubdiff psc]
        ring_pin [dict get $o port] $outer $y1 $index
    } else {
        set outer [ring $inner nsubdiff nsc]
        ring_pin [dict get $o port] $outer $y1 $index
        lassign [well_rings nwell $outer] outer bottom
        ring_pin [dict get $o substrate] $outer $bottom [incr index]
    }
    property lepus_ring 1
    return [lmap value $outer {um $value}]
}
