namespace eval lepus {
    # Widths (nm) that Magic extracts as a fixed-width res_high_po model, and
    # the model's suffix. Magic's bounds of 0.01 um either side reach two grid
    # steps below each width and none above it (1.4 um and 1.405 um also
    # extract as _1p41), and the kit simulates them all at the named width.
    variable res_widths {350 0p35 690 0p69 1410 1p41 2850 2p85 5730 5p73}
}

# Model of a res_high_po body w nm wide, as Magic extracts it. Returns
# {model named}, named being 1 when the model takes w as a parameter.
proc lepus::res_model {w} {
    variable res_widths
    foreach {nominal suffix} $res_widths {
        if {$w == $nominal} {
            return [list sky130_fd_pr__res_high_po_$suffix 0]
        }
        if {$w >= $nominal - 10 && $w < $nominal} {
            error "lepus: -w [um $w] um extracts as sky130_fd_pr__res_high_po_$suffix, which the kit simulates at [um $nominal] um; draw [um $nominal] um or a width outside [um [expr {$nominal - 10}]] um to [um $nominal] um"
        }
    }
    return [list sky130_fd_pr__res_high_po 1]
}

# Width and length (nm) of a res_high_po unit against the kit's least size.
# The kit's generators give lmin 0.5 um, but the body is drawn 0.16 um
# shorter than l, and a body under 0.35 um fails the width rule of xhrpoly
# (P+ poly.1a), so the least length here is 0.51 um.
proc lepus::validate_res_size {w l} {
    if {$w < [rule res_wmin]} {
        error "lepus: -w [um $w] um is below the least width [um [rule res_wmin]] um of res_high_po"
    }
    if {$l < [rule res_lmin]} {
        error "lepus: -l [um $l] um is below the least length [um [rule res_lmin]] um of res_high_po"
    }
    res_model $w
}

# Head nets of each unit in placement order, {top bottom}, and the nets of
# its subcircuit line, {r0 r1}. A series chain starts at the top head of a
# group's first unit and turns at every unit, so its links alternate between
# the bottom and top tracks.
proc lepus::res_nets {owners connect} {
    set heads {}
    set ends {}
    foreach owner $owners {
        set count [incr seen($owner)]
        if {$connect eq "parallel"} {
            lappend heads [list P_$owner N_$owner]
            lappend ends [list P_$owner N_$owner]
            continue
        }
        set total [llength [lsearch -all -exact $owners $owner]]
        set before [expr {$count == 1 ? "P_$owner" : "${owner}_[expr {$count - 1}]"}]
        set after [expr {$count == $total ? "N_$owner" : "${owner}_$count"}]
        if {$count % 2} {
            lappend heads [list $before $after]
        } else {
            lappend heads [list $after $before]
        }
        lappend ends [list $before $after]
    }
    return [list $heads $ends]
}

# One unit with its left edge at x: the body from 0 to body, a contact head
# of xpc at each end with local interconnect, mcon and metal1 over it.
proc lepus::res_unit {x w body} {
    set head [rule res_head]
    set right [expr {$x + $w}]
    rect ppolyres $x 0 $right $body
    set inset [rule m1_end]
    foreach {low high} [list [expr {-$head}] 0 $body [expr {$body + $head}]] {
        rect xpc $x $low $right $high
        foreach across [cut_centres [expr {$x + $inset}] [expr {$right - $inset}] [rule mcon] [rule mcon_space]] {
            cut_line mcon y $across [expr {$low + $inset}] [expr {$high - $inset}] [rule mcon] [rule mcon_space]
        }
        rect metal1 $x $low $right $high
    }
}

proc lepus::resarray {args} {
    set o [options {groups "" units "" order "" connect "" w "" l "" dummies 1 ring 1
        name "" kit sky130A out build} {groups units order connect w l dummies ring kit out} $args]
    validate_kit [dict get $o kit]
    set w [nm w [dict get $o w]]
    set l [nm l [dict get $o l]]
    validate_res_size $w $l
    lassign [res_model $w] model named
    set groups [dict get $o groups]
    set order [dict get $o order]
    set owners [group_sequence $groups [dict get $o units] $order]
    set units [expr {[llength $owners] / [llength $groups]}]
    set connect [dict get $o connect]
    if {$connect ni {parallel series}} {
        error "lepus: -connect $connect is unknown; use parallel or series"
    }
    set dummies [count dummies [dict get $o dummies] 0]
    set ring [flag ring [dict get $o ring]]
    if {!$ring} {
        error "lepus: -ring 0 is not drawn yet; a resistor array takes its body tap from the ring"
    }
    set cell [cell_name [dict get $o name] $dummies \
        [list res_highpo $order g[llength $groups] u$units [string range $connect 0 2]] [list w $w l $l]]

    # the drawn body stops short of the model's length by the resistor
    # marker that reaches into each head
    set body [expr {$l - 2 * [rule res_marker]}]
    set head [rule res_head]
    set pitch [expr {$w + [rule shielded_unit_space]}]
    start_cell $cell
    set count [llength $owners]
    set centres {}
    for {set i -$dummies} {$i < $count + $dummies} {incr i} {
        set x [expr {$i * $pitch}]
        res_unit $x $w $body
        if {$i >= 0 && $i < $count} {
            lappend centres [expr {$x + $w / 2}]
        }
    }
    set left [expr {-$dummies * $pitch}]
    set right [expr {($count + $dummies - 1) * $pitch + $w}]
    set x1 [expr {$left - [rule res_diff_space] - [rule resistor_ring_extra]}]
    set x2 [expr {$right + [rule res_diff_space] + [rule resistor_ring_extra]}]

    # One metal2 track a net, above and below the row, each across the whole
    # row. Tracks go by their place in the chain, groups in order above and
    # in reverse order below, so every group has the same length of metal1
    # from heads to tracks. A track of B stands on each side of every group
    # track, so that neighbouring groups couple to B and not to each other
    # (review R20).
    lassign [res_nets $owners $connect] heads ends
    set half [expr {[rule via1] / 2}]
    set reach [expr {$half + [rule via1_end]}]
    set track_pitch [expr {[rule via1] + [rule shielded_track_space]}]
    set tracks [dict create]
    set shields {}
    foreach side {0 1} sign {1 -1} {
        set chains [dict create]
        foreach owner $owners pair $heads {
            set net [lindex $pair $side]
            if {![dict exists $chains $owner] || $net ni [dict get $chains $owner]} {
                dict lappend chains $owner $net
            }
        }
        set sequence [expr {$side ? [lreverse $groups] : $groups}]
        set y [expr {$side ? -$head - [rule head_track_space] - $half : $body + $head + [rule head_track_space] + $half}]
        lappend shields $y
        for {set rank 0} {$rank < [llength [dict get $chains [lindex $groups 0]]]} {incr rank} {
            foreach group $sequence {
                set y [expr {$y + $sign * $track_pitch}]
                dict set tracks [lindex [dict get $chains $group] $rank] $y
                set y [expr {$y + $sign * $track_pitch}]
                lappend shields $y
            }
        }
        set last($side) $y
    }
    dict for {net y} $tracks {
        rect metal2 [expr {[lindex $centres 0] - $reach}] [expr {$y - $half}] \
            [expr {[lindex $centres end] + $reach}] [expr {$y + $half}]
    }

    # Metal1 from each head to its track and on to the farthest group track
    # of its side, so that every group has the same metal1 and crosses the
    # same tracks, whatever the place of its own.
    set m1 [expr {[rule via1] / 2}]
    set farthest_top [expr {$last(0) - $track_pitch + $reach}]
    set farthest_bottom [expr {$last(1) + $track_pitch - $reach}]
    foreach x $centres pair $heads {
        lassign $pair top bottom
        rect metal1 [expr {$x - $m1}] $body [expr {$x + $m1}] $farthest_top
        via1 $x [dict get $tracks $top]
        rect metal1 [expr {$x - $m1}] $farthest_bottom [expr {$x + $m1}] 0
        via1 $x [dict get $tracks $bottom]
    }

    set margin [rule ring_margin]
    set y1 [expr {$last(1) - $reach - $margin}]
    set y2 [expr {$last(0) + $reach + $margin}]
    set outer [ring [list $x1 $y1 $x2 $y2] psubdiff psc]

    # B tracks from ring side to ring side
    ring_tracks $x1 $x2 $shields
    set band [expr {[rule tap_width] / 2}]

    # Strips of local interconnect and metal1 on B in the gap between every
    # two units, the metal1 across every B track. Without them the heads of
    # neighbouring units of different groups coupled by 0.31 fF, and only the
    # neighbouring groups of the order did (review R20).
    set gap [rule shielded_unit_space]
    set li_half [expr {[rule li_width] / 2}]
    set m1_half [expr {[rule mcon] / 2 + [rule m1_side]}]
    set li_low [expr {-$head}]
    set li_high [expr {$body + $head}]
    set inset [rule m1_end]
    for {set i -$dummies} {$i < $count + $dummies - 1} {incr i} {
        set x [expr {$i * $pitch + $w + $gap / 2}]
        rect locali [expr {$x - $li_half}] $li_low [expr {$x + $li_half}] $li_high
        cut_line mcon y $x [expr {$li_low + $inset}] [expr {$li_high - $inset}] [rule mcon] [rule mcon_space]
        rect metal1 [expr {$x - $m1_half}] $last(1) [expr {$x + $m1_half}] $last(0)
        foreach y $shields {
            via1 $x $y
        }
    }

    # dummy heads joined in metal1 to the ring's sides
    if {$dummies} {
        set inner_left [expr {-$pitch + $w}]
        set inner_right [expr {$count * $pitch}]
        foreach {low high} [list [expr {-$head}] 0 $body [expr {$body + $head}]] {
            rect metal1 [expr {$x1 - $band}] $low $inner_left $high
            rect metal1 $inner_right $low [expr {$x2 + $band}] $high
        }
    }

    # Ports on metal in the top cell, P at the left end of its track and N at
    # the right end, so that the current through every unit runs along one
    # row length of metal2.
    set index 1
    set ports {}
    foreach group $groups {
        foreach net [list P_$group N_$group] end {0 end} {
            set y [dict get $tracks $net]
            set x [lindex $centres $end]
            pin $net metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
            lappend ports $net
            incr index
        }
    }
    ring_pin B $outer $y1 $index
    lappend ports B

    # one subcircuit line per drawn unit, dummies included
    set width [expr {$named ? $w : ""}]
    set devices {}
    foreach owner $owners pair $ends {
        lappend devices [list $owner[incr number($owner)] [list {*}$pair B] $model $width $l]
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend devices [list DUMMY$i {B B B} $model $width $l]
    }
    finish_cell $cell $o $ports $devices \
        [list ring $ring pattern $order dummies $dummies kind resarray]
    return $cell
}
