# Drawing core. Every coordinate is in nm and lies on Magic's 5 nm internal grid.

namespace eval lepus {
    # Values in nm. Each names the sky130 rule it meets, as the kit's Magic
    # tech file names it, or the value of the kit's generator it copies, or
    # says that it is a project choice.
    variable rule [dict create]

    # contacts and diffusion
    dict set rule contact 170               ;# licon.1
    dict set rule contact_space 170         ;# licon.2
    dict set rule diff_surround 40          ;# licon.5a
    dict set rule gate_contact_space 60     ;# licon.11 is 55, the kit's gate_to_diffcont gives 60
    dict set rule diff_end 290              ;# licon.5c + licon.1 + gate_contact_space, the kit's diff_extension
    dict set rule diff_space 300            ;# diff/tap.15a, above diff/tap.3 (270)

    # poly
    dict set rule poly_space 210            ;# poly.2
    dict set rule poly_endcap 130           ;# poly.8
    dict set rule poly_pad_side 50          ;# licon.8
    dict set rule poly_pad_end 80           ;# licon.8a
    dict set rule poly_contact_diff 400     ;# project choice, above licon.14 (275 to the contact centre)

    # local interconnect and metal1
    dict set rule li_width 170              ;# li.1
    dict set rule li_space 170              ;# li.3
    dict set rule li_end 80                 ;# li.5
    dict set rule li_area 56100             ;# li.6, in nm^2
    dict set rule mcon 170                  ;# mcon.1
    dict set rule mcon_space 190            ;# mcon.2
    dict set rule mcon_li 0                 ;# ct.4
    dict set rule m1_width 140              ;# met1.1
    dict set rule m1_side 30                ;# met1.4
    dict set rule m1_end 60                 ;# met1.5
    dict set rule m1_space 140              ;# met1.2
    dict set rule m1_area 83000             ;# met1.6, in nm^2

    # vias and upper metals, each via's cut and its enclosure by the metal
    # below and above, on all sides and on two opposite sides
    dict set rule via1_cut 150              ;# via.1a
    dict set rule via1_m1 55                ;# via.4a
    dict set rule via1_m1_end 85            ;# via.5a
    dict set rule via1_m2 55                ;# met2.4
    dict set rule via1_m2_end 85            ;# met2.5
    dict set rule m2_width 140              ;# met2.1
    dict set rule m2_space 140              ;# met2.2
    dict set rule m2_area 67600             ;# met2.6, in nm^2
    dict set rule via2_cut 200              ;# via2.1a
    dict set rule via2_m2 40                ;# via2.4
    dict set rule via2_m2_end 85            ;# via2.4a
    dict set rule via2_m3 65                ;# met3.4
    dict set rule m3_width 300              ;# met3.1
    dict set rule m3_space 300              ;# met3.2
    dict set rule m3_area 240000            ;# met3.6, in nm^2
    dict set rule via3_cut 200              ;# via3.1
    dict set rule via3_m3 60                ;# via3.4
    dict set rule via3_m3_end 90            ;# via3.5
    dict set rule via3_m4 65                ;# met4.3
    dict set rule m4_width 300              ;# met4.1
    dict set rule m4_space 300              ;# met4.2
    dict set rule m4_area 240000            ;# met4.4a, in nm^2
    dict set rule via4_cut 800              ;# via4.1
    dict set rule via4_m4 190               ;# via4.4
    dict set rule via4_m5 310               ;# met5.3
    dict set rule m5_width 1600             ;# met5.1
    dict set rule m5_space 1600             ;# met5.2
    dict set rule m5_area 4000000           ;# met5.4, in nm^2

    # Magic draws a via as its cut with the least enclosure of the metal
    # below on every side, and the drawing core places vias by that size.
    foreach via {via1 via2 via3 via4} metal {m1 m2 m3 m4} {
        dict set rule $via [expr {[dict get $rule ${via}_cut] + 2 * [dict get $rule ${via}_$metal]}]
    }
    unset via metal

    # a via's metal past the via's own size along its wire; via1's is the same in metal2
    dict set rule via1_end [expr {[dict get $rule via1_m1_end] - [dict get $rule via1_m1]}]
    dict set rule via2_end [expr {[dict get $rule via2_m2_end] - [dict get $rule via2_m2]}]

    # tap rings and wells
    dict set rule tap_width 410             ;# licon.1 + 2 * licon.7
    dict set rule tap_li 330                ;# licon.1 + 2 * li.5
    dict set rule tap_m1 290                ;# mcon.1 + 2 * met1.5
    dict set rule well_tap 180              ;# diff/tap.10
    dict set rule well_substrate 300        ;# project choice, above diff/tap.11 (130)

    # res_high_po, after the kit's sky130_fd_pr__res_high_po_0p35_draw
    dict set rule res_wmin 350              ;# P+ poly.1a, the kit's wmin
    dict set rule res_lmin 510              ;# P+ poly.1a on the body, 2 * res_marker shorter
    dict set rule res_head 2160             ;# licon.1c + li.5, the kit's mask_clearance
    dict set rule res_marker 80             ;# the kit's l_delta
    dict set rule res_diff_space 480        ;# poly.9, the kit's res_diff_spacing

    # cap_mim_m3_1, after the kit's sky130_fd_pr__cap_mim_m3_1 defaults and draw
    dict set rule mim_least 2000            ;# the kit's wmin and lmin
    dict set rule mim_largest 30000         ;# the kit's wmax and lmax
    dict set rule mim_m3 200                ;# the kit's bot_surround, above capm.3 (140)
    dict set rule mim_contact 200           ;# the kit's cap_surround, above capm.4 - via3.4 (80)
    dict set rule mim_m4 [expr {[dict get $rule via3_m4] - [dict get $rule via3_m3]}] ;# the kit's top_surround
    dict set rule mim_m3_space 1340         ;# capm.11

    # project choices
    dict set rule ring_margin 400           ;# space inside a tap ring around what it encloses
    dict set rule li_length_extra 10        ;# on the least strip li length that li.6 gives
    dict set rule track_space_extra 20      ;# on the least metal space in every track and spine pitch
    dict set rule shielded_track_space 400  ;# between an array's group track and its B tracks
    dict set rule paired_track_space 180    ;# between the top and bottom plate tracks of one MIM group
    dict set rule paired_shield_space 600   ;# between a pair of MIM group tracks and its B tracks
    dict set rule wide_metal 3000           ;# width above which the wide-metal spacings apply
    dict set rule m2_wide_space 280         ;# met2.3b
    dict set rule m3_wide_space 400         ;# met3.3d, and met4.5b for metal4
    dict set rule strap_via_inset 45        ;# metal past via2 and via3 in a strapped spine, via2.4a the largest
    dict set rule shielded_unit_space 800   ;# between resistor units, poly.9 (480) and room for the B strips
    dict set rule head_track_space 200      ;# resistor head to the nearest track's metal2, met1.2 to a strip's via1
    dict set rule first_track_space 140     ;# poly end cap or resistor head to the nearest track's metal2
    dict set rule strap_half_width 100      ;# metal2 strap from a track below to one above
    dict set rule dummy_bar_extra 60        ;# on li.3 from the diffusion to a dummy island's li bar
    dict set rule resistor_ring_extra 20    ;# on res_diff_space from the outer units to the ring
    dict set rule mim_pitch_extra 1440      ;# on capm.11 and mim_m3 in the MIM column pitch, capm.11 both sides of a met3.1 shield
    dict set rule plate_tab_extra 60        ;# plate tab side past its via2
    dict set rule plate_tab_space 200       ;# plate tab to the MIM unit's centre line
    dict set rule shield_half_width 200     ;# metal4 shield between MIM units
    dict set rule first_spine_space 700     ;# outer plate metal3 to the nearest spine centre
    dict set rule track_end_extra 20        ;# on via2_end where a MIM array's metal2 track ends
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
    set least [expr {int(ceil([rule li_area] / double([rule li_width]) / 10.0)) * 10 + [rule li_length_extra]}]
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
