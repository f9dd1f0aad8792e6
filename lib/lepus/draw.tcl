# Drawing core. Every coordinate is in nm and lies on Magic's 5 nm internal grid.

namespace eval lepus {
    # rule values of sky130A, nm
    variable rule [dict create \
        contact 170 contact_space 170 diff_surround 40 diff_surround_end 60 \
        gate_contact_space 60 diff_end 290 poly_space 210 poly_endcap 130 \
        poly_pad_side 50 poly_pad_end 80 poly_contact_diff 400 \
        li_width 170 li_space 170 li_end 80 li_area 56100 \
        mcon 170 mcon_space 190 m1_side 30 m1_end 60 m1_space 140 \
        via1 260 via1_end 30 m2_space 140 \
        diff_space 300 tap_width 410 tap_li 330 tap_m1 290 \
        res_wmin 350 res_lmin 510 res_head 2160 res_marker 80 res_space 480 \
        res_diff_space 480 \
        via2 280 via2_end 45 via3 320 m3_area 240000 \
        mim_least 2000 mim_largest 30000 mim_m3 200 mim_contact 200 mim_m4 5 \
        mim_m3_space 1340 \
        well_tap 180 well_substrate 300 \
    ]
}

proc lepus::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc lepus::on_grid {value} {
    return [expr {5 * int(floor($value / 5.0))}]
}

proc lepus::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "lepus: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

# Centres of as many cuts of the given size and space as fit in [low, high],
# the group centred in the span.
proc lepus::cut_centres {low high size space} {
    set span [expr {$high - $low}]
    if {$span < $size} {
        error "lepus: a span of $span nm holds no $size nm cut"
    }
    set count [expr {($span - $size) / ($size + $space) + 1}]
    set used [expr {$count * $size + ($count - 1) * $space}]
    set first [on_grid [expr {$low + ($span - $used) / 2.0 + $size / 2.0}]]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$first + $i * ($size + $space)}]
    }
    return $centres
}

# A line of square cuts filling [low, high] along an axis, centred on at
# across it; returns the extent of the cuts along the axis.
proc lepus::cut_line {layer axis at low high size space} {
    set half [expr {$size / 2}]
    set centres [cut_centres $low $high $size $space]
    foreach along $centres {
        if {$axis eq "y"} {
            rect $layer [expr {$at - $half}] [expr {$along - $half}] [expr {$at + $half}] [expr {$along + $half}]
        } else {
            rect $layer [expr {$along - $half}] [expr {$at - $half}] [expr {$along + $half}] [expr {$at + $half}]
        }
    }
    return [list [expr {[lindex $centres 0] - $half}] [expr {[lindex $centres end] + $half}]]
}

# A diffusion contact strip at x over diffusion [0, w]: contacts, local
# interconnect and, with metal, a metal1 column. Returns the extent {bottom top}
# of the top layer drawn.
proc lepus::diff_strip {contact x w {metal 1}} {
    set half [expr {[rule contact] / 2}]
    set edge [rule diff_surround]
    lassign [cut_line $contact y $x $edge [expr {$w - $edge}] [rule contact] [rule contact_space]] low high

    # li reaches li_end past the cuts and holds the least li area
    set low [expr {$low - [rule li_end]}]
    set high [expr {$high + [rule li_end]}]
    set least [expr {int(ceil([rule li_area] / double([rule li_width]) / 10.0)) * 10 + 10}]
    if {$high - $low < $least} {
        set middle [on_grid [expr {($low + $high) / 2.0}]]
        set low [expr {$middle - $least / 2}]
        set high [expr {$middle + $least / 2}]
    }
    rect locali [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {!$metal} {
        return [list $low $high]
    }

    lassign [cut_line mcon y $x $low $high [rule mcon] [rule mcon_space]] low high
    set side [expr {$half + [rule m1_side]}]
    set low [expr {$low - [rule m1_end]}]
    set high [expr {$high + [rule m1_end]}]
    rect metal1 [expr {$x - $side}] $low [expr {$x + $side}] $high
    return [list $low $high]
}

# A poly contact pad centred at (x, y) for a gate of length l, with li and,
# with metal, a metal1 landing. Returns the extent {bottom top} of the top layer.
proc lepus::gate_pad {x y l {metal 1}} {
    set half [expr {[rule contact] / 2}]
    set side [expr {max($half + [rule poly_pad_side], $l / 2)}]
    set end [expr {$half + [rule poly_pad_end]}]
    rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - $half}] [expr {$y - 2 * $half}] [expr {$x + $half}] [expr {$y + 2 * $half}]
    if {!$metal} {
        return [list [expr {$y - 2 * $half}] [expr {$y + 2 * $half}]]
    }
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set m1 [expr {$half + [rule m1_side]}]
    set m1end [expr {$half + [rule m1_end]}]
    rect metal1 [expr {$x - $m1}] [expr {$y - $m1end}] [expr {$x + $m1}] [expr {$y + $m1end}]
    return [list [expr {$y - $m1end}] [expr {$y + $m1end}]]
}

# via1 with its metal1 reaching past it vertically and metal2 horizontally
proc lepus::via1 {x y} {
    set half [expr {[rule via1] / 2}]
    set reach [expr {$half + [rule via1_end]}]
    rect metal1 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    rect metal2 [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Width of the diffusion between two gates of a row: room for the contact and
# for two poly pads side by side.
proc lepus::strip_width {l} {
    set contact_room [expr {2 * [rule gate_contact_space] + [rule contact]}]
    set pad [expr {max([rule contact] + 2 * [rule poly_pad_side], $l)}]
    set pad_room [expr {[rule poly_space] + $pad - $l}]
    set width [expr {max($contact_room, $pad_room)}]
    return [expr {10 * int(ceil($width / 10.0))}]
}

# One finger row on one diffusion from x0. owners lists the gate owner of each
# finger; nets lists the net of each of the fingers + 1 diffusion strips.
# Without metal the row stops at local interconnect, as dummies do.
# Returns a dict of gate centres, strip centres and top-layer extents.
proc lepus::finger_row {device x0 w l owners nets {metal 1}} {
    set gate [device_info $device gate]
    set diff [device_info $device diff]
    set contact [device_info $device contact]
    set count [llength $owners]
    if {[llength $nets] != $count + 1} {
        error "lepus: a row of $count fingers needs [expr {$count + 1}] strip nets"
    }
    set strip [strip_width $l]
    set end [rule diff_end]
    set length [expr {2 * $end + $count * $l + ($count - 1) * $strip}]
    rect $diff $x0 0 [expr {$x0 + $length}] $w

    set pad_y [expr {$w + [rule poly_contact_diff]}]
    set gates {}
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x0 + $end + $i * ($l + $strip)}]
        rect $gate $left 0 [expr {$left + $l}] $w
        rect poly $left [expr {-[rule poly_endcap]}] [expr {$left + $l}] 0
        rect poly $left $w [expr {$left + $l}] $pad_y
        set centre [expr {$left + $l / 2}]
        lappend gates $centre
        lappend pads [gate_pad $centre $pad_y $l $metal]
    }

    set strips {}
    set columns {}
    set inset [expr {[rule gate_contact_space] + [rule contact] / 2}]
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == 0} {
            set x [expr {$x0 + $end - $inset}]
        } elseif {$k == $count} {
            set x [expr {[lindex $gates end] + $l / 2 + $inset}]
        } else {
            set x [expr {[lindex $gates $k-1] + $l / 2 + $strip / 2}]
        }
        lappend strips $x
        lappend columns [diff_strip $contact $x $w $metal]
    }
    return [dict create gates $gates pads $pads strips $strips columns $columns \
        left $x0 right [expr {$x0 + $length}] pad_y $pad_y owners $owners nets $nets]
}
