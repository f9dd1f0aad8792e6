# MIM unit side (nm) against the kit's least and largest unit.
proc lepus::validate_mim_side {name value} {
    if {$value < [rule mim_least]} {
        error "lepus: -$name [um $value] um is below the least MIM side [um [rule mim_least]] um of cap_mim_m3_1"
    }
    if {$value > [rule mim_largest]} {
        error "lepus: -$name [um $value] um is above the largest MIM side [um [rule mim_largest]] um of cap_mim_m3_1"
    }
}

# Number of rows a unit sequence folds into. In order cc every row must hold
# whole forward-and-backward passes, so that each row keeps the centroid;
# without -rows the count that comes nearest a square array is taken.
proc lepus::mim_rows {order groups units rows} {
    set passes [expr {$order eq "cc" ? $units / 2 : $units}]
    set pass [expr {$order eq "cc" ? 2 * $groups : $groups}]
    if {$rows ne ""} {
        set rows [count rows $rows 1]
        if {$passes % $rows} {
            set noun [expr {$passes == 1 ? "pass" : "passes"}]
            if {$order eq "cc"} {
                error "lepus: -rows $rows breaks the common centroid, as $passes forward-and-backward $noun cannot fill $rows rows alike"
            }
            error "lepus: -rows $rows does not fold $passes $noun into whole rows"
        }
        return $rows
    }
    set best 1
    set score ""
    for {set count 1} {$count <= $passes} {incr count} {
        if {$passes % $count} continue
        set columns [expr {$passes / $count * $pass}]
        set skew [expr {abs(log(double($columns) / $count))}]
        if {$score eq "" || $skew < $score - 1e-9} {
            set best $count
            set score $skew
        }
    }
    return $best
}

# A via1 where a spine of width crosses a track of height. Where both are
# wider than one via, the via fills their crossing, less the larger metal
# enclosure on every side, so that Magic draws as many cuts as fit.
proc lepus::spine_via {x y width height} {
    set inset [rule via1_end]
    if {$width <= [rule via1] || $height <= [rule via1]} {
        via1 $x $y
        return
    }
    set half_width [expr {max($width / 2 - $inset, [rule via1] / 2)}]
    set half_height [expr {max($height / 2 - $inset, [rule via1] / 2)}]
    rect via1 [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# A cut of layer centred at (x, y) over the crossing of two wires of the
# given half widths: one cut where either is narrow, else a contact that
# fills the crossing less via2's larger enclosure, which covers via3's too,
# so that Magic draws as many cuts as fit.
proc lepus::via_area {layer x y half_width half_height} {
    set inset [rule via2_end]
    set half [expr {[rule $layer] / 2}]
    if {$half_width - $inset <= $half || $half_height - $inset <= $half} {
        cut_at $layer $x $y
        return
    }
    rect $layer [expr {$x - $half_width + $inset}] [expr {$y - $half_height + $inset}] \
        [expr {$x + $half_width - $inset}] [expr {$y + $half_height - $inset}]
}

# A via of layer centred at (x, y) in a strapped spine over a crossing of
# the given half sizes: one cut where the crossing is narrow, else a
# contact inset by the largest metal past via2 and via3.
proc lepus::strap_via {layer x y half_width half_height} {
    set inset [rule strap_via_inset]
    if {$half_width - $inset < [rule $layer] / 2 || $half_height - $inset < [rule $layer] / 2} {
        cut_at $layer $x $y
        return
    }
    rect $layer [expr {$x - $half_width + $inset}] [expr {$y - $half_height + $inset}] \
        [expr {$x + $half_width - $inset}] [expr {$y + $half_height - $inset}]
}

# a square cut of layer centred at (x, y)
proc lepus::cut_at {layer x y} {
    set half [expr {[rule $layer] / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Group track widths {top bottom} in nm from -track, which gives one width
# for both plates or a width for each.
proc lepus::mim_tracks {value} {
    if {$value eq ""} {
        return [list [rule via2] [rule via2]]
    }
    if {[catch {llength $value} count] || $count ni {1 2}} {
        error "lepus: -track \"$value\" is not one width or two"
    }
    set widths {}
    foreach item $value {
        set width [nm track $item]
        if {$width < [rule via2] || $width % 10} {
            error "lepus: -track [um $width] um must be at least [um [rule via2]] um and a multiple of 0.01 um"
        }
        lappend widths $width
    }
    if {$count == 1} {
        lappend widths $width
    }
    return $widths
}

# One MIM unit with its lower-left corner at (x, y): bottom plate in metal3,
# top plate contact and metal4.
proc lepus::mim_unit {x y w l} {
    set plate [rule mim_m3]
    set inset [rule mim_contact]
    set top [expr {$inset - [rule mim_m4]}]
    rect metal3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $w + $plate}] [expr {$y + $l + $plate}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $w - $inset}] [expr {$y + $l - $inset}]
    rect metal4 [expr {$x + $top}] [expr {$y + $top}] [expr {$x + $w - $top}] [expr {$y + $l - $top}]
}

proc lepus::caparray {args} {
    set o [options {groups "" units "" order "" w "" l "" rows "" track "" paired 0 straps 0 dummies 1 ring 1
        name "" kit sky130A out build} {groups units order w l paired straps dummies ring kit out} $args]
    validate_kit [dict get $o kit]
    set w [nm w [dict get $o w]]
    set l [nm l [dict get $o l]]
    validate_mim_side w $w
    validate_mim_side l $l
    set dummies [count dummies [dict get $o dummies] 0]
    set ring [flag ring [dict get $o ring]]
    if {!$ring} {
        error "lepus: -ring 0 is not drawn yet; the array takes its body port from the ring"
    }
    set groups [dict get $o groups]
    set order [dict get $o order]
    set owners [group_sequence $groups [dict get $o units] $order]
    set units [count units [dict get $o units] 1]
    set rows [mim_rows $order [llength $groups] $units [dict get $o rows]]
    set columns [expr {[llength $owners] / $rows}]
    set after [expr {$rows != [mim_rows $order [llength $groups] $units ""] ? "r$rows" : ""}]
    set paired [flag paired [dict get $o paired]]
    set straps [flag straps [dict get $o straps]]
    set track [mim_tracks [dict get $o track]]
    set given [expr {[lindex $track 0] == [lindex $track 1] ? [lrange $track 0 0] : $track}]
    if {$given ne [rule via2]} {
        lappend after t[join [lmap width $given {string map {. p} [um $width]}] _]
    }
    if {$paired} {
        lappend after paired
    }
    if {$straps} {
        lappend after straps
    }
    set cell [cell_name [dict get $o name] $dummies [list cap_mim $order g[llength $groups] u$units] [list w $w l $l] [join $after _]]

    # tracks in the channel below each row, nearest the row first: top plates,
    # then bottom plates, each between two tracks of the ring's net B, so that
    # every group's track has the same neighbours; with -paired each group's
    # top and bottom plate tracks together between two. Dummies land on the
    # first B.
    set tracks B
    if {$paired} {
        foreach group $groups {
            lappend tracks P_$group N_$group B
        }
    } else {
        foreach group $groups {
            lappend tracks P_$group B
        }
        foreach group $groups {
            lappend tracks N_$group B
        }
    }
    # Group tracks and their spines are -track wide, which lowers their
    # resistance where a large capacitor carries much current; B tracks and
    # spines keep the width of their vias. depth gives each track's distance
    # below the first.
    set kind_width [dict create B [rule via2] P [lindex $track 0] N [lindex $track 1]]
    set widths [lmap net $tracks {dict get $kind_width [string index $net 0]}]
    set depth {0}
    foreach before [lrange $widths 0 end-1] after [lrange $widths 1 end] net [lrange $tracks 1 end] {
        set space [rule shielded_track_space]
        if {$paired} {
            set space [rule [expr {[string match N_* $net] ? "paired_track_space" : "paired_shield_space"}]]
        }
        if {max($before, $after) > [rule wide_metal]} {
            set space [expr {max($space, [rule m2_wide_space] + [rule track_space_extra])}]
        }
        lappend depth [expr {[lindex $depth end] + ($before + $after) / 2 + $space}]
    }
    set patch [expr {int(ceil(sqrt([rule m3_area]) / 10.0)) * 10}]
    set clear [expr {[rule mim_m3_space] + $patch / 2}]
    set track_span [lindex $depth end]
    set x_pitch [expr {$w + [rule mim_m3_space] + [rule mim_m3] + [rule mim_pitch_extra]}]
    set y_pitch [expr {$l + 2 * $clear + $track_span}]

    # grid of units, dummies included, bottom row first
    set grid_columns [expr {$columns + 2 * $dummies}]
    set grid_rows [expr {$rows + 2 * $dummies}]
    set place [dict create]
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set used_row [expr {$row - $dummies}]
            set used_column [expr {$column - $dummies}]
            if {$used_row < 0 || $used_row >= $rows || $used_column < 0 || $used_column >= $columns} {
                set owner ""
            } else {
                set owner [lindex $owners [expr {$used_row * $columns + $used_column}]]
            }
            dict set place $row,$column $owner
        }
    }

    start_cell $cell
    set centre [on_grid [expr {$w / 2.0}]]
    # The top plate's tab lies left of the unit's centre and the bottom
    # plate's right of it, far enough apart for metal3 spacing between the
    # via patch and the bottom tab. Wide tracks take tabs as wide, with vias
    # over all of each crossing.
    set half_width [dict create]
    set tabs [dict create]
    set offsets [dict create]
    dict for {kind width} $kind_width {
        dict set half_width $kind [expr {$width / 2}]
        dict set tabs $kind [expr {max([rule via2] / 2 + [rule plate_tab_extra], $width / 2)}]
        dict set offsets $kind [expr {[dict get $tabs $kind] + [rule plate_tab_space]}]
    }
    set needed [expr {[dict get $offsets P] + [dict get $tabs P] + [dict get $offsets N] + [dict get $tabs N]}]
    if {$needed > $w} {
        error "lepus: -track [join [lmap width $given {um $width}]] um needs units of at least [um $needed] um a side for its plate tabs"
    }
    set half_patch [expr {$patch / 2}]
    set shield [rule shield_half_width]
    set strip [expr {[rule m3_width] / 2}]

    # Every used unit's tabs reach the deepest track of their kind, past
    # their own via, so that all groups carry the same tab metal whatever
    # the depth of their track.
    set deepest_top [lsearch $tracks P_[lindex $groups end]]
    set deepest_bottom [lsearch $tracks N_[lindex $groups end]]
    set lowest 0
    set half_via [expr {[rule via1] / 2 + [rule via1_end]}]
    set devices {}
    set used [dict create]
    set number 0
    for {set row 0} {$row < $grid_rows} {incr row} {
        set y [expr {$row * $y_pitch}]
        for {set column 0} {$column < $grid_columns} {incr column} {
            set x [expr {$column * $x_pitch}]
            set owner [dict get $place $row,$column]
            mim_unit $x $y $w $l

            # A shield on B in the gap to the next unit, metal4 between the
            # top plates and metal3 between the bottom plates, turns the
            # coupling between neighbouring units into coupling to B.
            # Without the metal4 the group at both row ends, beside the
            # dummies, carried 0.43 fF more to B than the inner groups, and
            # without the metal3 neighbouring bottom plates coupled by 0.3 fF
            # in a 2.53 um array, and only the neighbouring groups of the
            # order did. In a row that carries group tracks the shield runs on
            # down the channel with a via2 on every B track, because the plate
            # tabs of neighbouring units run side by side there.
            if {$column < $grid_columns - 1} {
                set xs [on_grid [expr {$x + $w + ($x_pitch - $w) / 2.0}]]
                set ys [expr {$y - $clear}]
                set bottom $ys
                if {$row >= $dummies && $row < $dummies + $rows} {
                    set bottom [expr {$ys - $track_span}]
                }
                set top_end [expr {$y + $l + [rule mim_m3]}]
                rect metal4 [expr {$xs - $shield}] [expr {$bottom - $half_patch}] [expr {$xs + $shield}] $top_end
                rect metal3 [expr {$xs - $strip}] [expr {$bottom - $half_patch}] [expr {$xs + $strip}] $top_end
                cut_at via3 $xs $ys
                set step 0
                foreach net $tracks {
                    set yb [expr {$ys - [lindex $depth $step]}]
                    if {$net eq "B" && $yb >= $bottom} {
                        rect metal3 [expr {$xs - $half_patch}] [expr {$yb - $half_patch}] [expr {$xs + $half_patch}] [expr {$yb + $half_patch}]
                        cut_at via2 $xs $yb
                    }
                    incr step
                }
            }
            if {$owner eq ""} {
                set top B
                set bottom B
                lappend devices [list DUMMY[incr number] {B B} sky130_fd_pr__cap_mim_m3_1 $w $l]
            } else {
                set top P_$owner
                set bottom N_$owner
                dict incr used $owner
                lappend devices [list $owner[dict get $used $owner] [list $top $bottom] \
                    sky130_fd_pr__cap_mim_m3_1 $w $l]
            }
            set first [expr {$y - $clear}]

            # top plate: metal4 down to via3 and via2 on its track
            set tab [dict get $tabs P]
            set xp [expr {$x + $centre - [dict get $offsets P]}]
            set yp [expr {$first - [lindex $depth [lsearch $tracks $top]]}]
            set end [expr {$owner eq "" ? $yp : $first - [lindex $depth $deepest_top]}]
            rect metal4 [expr {$xp - $tab}] [expr {$end - $tab}] [expr {$xp + $tab}] [expr {$y + 2 * [rule mim_contact]}]
            set across [dict get $half_width [string index $top 0]]
            set patch_x [expr {max($half_patch, $tab)}]
            set patch_y [expr {max($half_patch, $across)}]
            rect metal3 [expr {$xp - $patch_x}] [expr {$yp - $patch_y}] [expr {$xp + $patch_x}] [expr {$yp + $patch_y}]
            via_area via2 $xp $yp $tab $across
            via_area via3 $xp $yp $tab $across

            # bottom plate: metal3 down to via2 on its track
            set tab [dict get $tabs N]
            set xn [expr {$x + $centre + [dict get $offsets N]}]
            set yn [expr {$first - [lindex $depth [lsearch $tracks $bottom]]}]
            set end [expr {$owner eq "" ? $yn : $first - [lindex $depth $deepest_bottom]}]
            rect metal3 [expr {$xn - $tab}] [expr {$end - $tab}] [expr {$xn + $tab}] [expr {$y - [rule mim_m3] / 2}]
            via_area via2 $xn $yn $tab [dict get $half_width [string index $bottom 0]]
            set lowest [expr {min($lowest, $yp - $patch_y, $end - $tab)}]
        }
    }

    # spines in metal1, top plates on the left and bottom plates on the
    # right, each between two spines of B, the first group innermost
    set spine_space [expr {[rule m1_space] + [rule track_space_extra]}]
    set spine_clear [expr {[rule mim_m3] + [rule first_spine_space]}]
    set strap_least [expr {[rule via3] / 2 + [rule strap_via_inset]}]
    if {$straps} {
        set spine_space [expr {[rule m3_wide_space] + [rule track_space_extra]}]
        set spine_clear [expr {max($spine_clear, [rule mim_m3_space] + $strap_least)}]
    }
    set right_edge [expr {($grid_columns - 1) * $x_pitch + $w}]
    set spines {}
    set spine_width [dict create B [rule via1]]
    foreach side {P N} sign {-1 1} start [list 0 $right_edge] {
        set distance $spine_clear
        set previous [rule via1]
        foreach net [concat B [join [lmap group $groups {list ${side}_$group B}]]] {
            set width [expr {$net eq "B" ? [rule via1] : [dict get $kind_width $side]}]
            if {$straps} {
                set width [expr {max($width, 2 * $strap_least)}]
            }
            dict set spine_width $net $width
            if {$net ne "B" || $distance != $spine_clear} {
                set distance [expr {$distance + ($previous + $width) / 2 + $spine_space}]
            }
            lappend spines [list $net [expr {$start + $sign * $distance}]]
            set previous $width
        }
    }

    # A single row of used units has nothing for a spine to join, so every
    # group's port stands at the end of its track, all at the place of the
    # first spine. Spines there only added capacitance, about 2 fF a net in
    # the last polyphase stage.
    set spineless [expr {$rows == 1}]
    if {$spineless} {
        set spines {}
        foreach side {P N} sign {-1 1} start [list 0 $right_edge] {
            set width [dict get $kind_width $side]
            set x [expr {$start + $sign * ($spine_clear + max([rule via1], $width) / 2)}]
            foreach group $groups {
                lappend spines [list ${side}_$group $x]
            }
        }
    }
    set spine [dict create]
    foreach item $spines {
        lassign $item net x
        if {$net ne "B"} {
            dict set spine $net $x
        }
    }
    if {!$dummies} {
        set lowest [expr {min($lowest, -$clear - $track_span - $half_via)}]
    }
    set margin [rule ring_margin]
    set x1 [tcl::mathfunc::min {*}[lmap item $spines {expr {[lindex $item 1] - max($half_via, [dict get $spine_width [lindex $item 0]] / 2)}}]]
    set x2 [tcl::mathfunc::max {*}[lmap item $spines {expr {[lindex $item 1] + max($half_via, [dict get $spine_width [lindex $item 0]] / 2)}}]]
    set x1 [expr {$x1 - $margin}]
    set x2 [expr {$x2 + $margin}]
    set y1 [expr {$lowest - $margin}]
    set y2 [expr {($grid_rows - 1) * $y_pitch + $l + [rule mim_m3] + $margin}]
    set band [expr {[rule tap_width] / 2}]

    # metal2 tracks of each row; every group track runs from the outermost
    # spine to the far end of the used units, so all have one length, and B
    # tracks run from ring to ring

    # A tab's via array on a wide track reaches past a single cut, and the
    # track runs on past the array by as much as past a cut. At the
    # outermost spine a wide track runs to the spine's edge, past the
    # spine's via array.
    set reaches [dict create]
    foreach kind {P N} {
        set cut [expr {[rule via2] / 2}]
        set tab [dict get $tabs $kind]
        if {$tab - [rule via2_end] > $cut && [dict get $half_width $kind] - [rule via2_end] > $cut} {
            set cut [expr {$tab - [rule via2_end]}]
        }
        dict set reaches $kind [expr {$cut + [rule via2_end] + [rule track_end_extra]}]
    }
    set first_used [expr {$dummies * $x_pitch + $centre}]
    set last_used [expr {($dummies + $columns - 1) * $x_pitch + $centre}]
    for {set row 0} {$row < $grid_rows} {incr row} {
        set first [expr {$row * $y_pitch - $clear}]
        set in_use [expr {$row >= $dummies && $row < $dummies + $rows}]
        set step 0
        foreach net $tracks {
            set y [expr {$first - [lindex $depth $step]}]
            set half [dict get $half_width [string index $net 0]]
            set strap_end 0
            if {$straps && $net ne "B"} {
                set strap_end [expr {[dict get $spine_width $net] / 2 + [rule strap_via_inset]}]
            }
            incr step
            if {!$in_use && $step > 1} {
                break
            }
            if {$net eq "B"} {
                set left [expr {$x1 - $band}]
                set right [expr {$x2 + $band}]
                via1 $left $y
                via1 $right $y
                set left [expr {$left - $half_via}]
                set right [expr {$right + $half_via}]
            } elseif {[string match P_* $net]} {
                set left [expr {[dict get $spine P_[lindex $groups end]] - max($half_via, $half, $strap_end)}]
                set right [expr {$last_used - [dict get $offsets P] + [dict get $reaches P]}]
            } else {
                set left [expr {$first_used + [dict get $offsets N] - [dict get $reaches N]}]
                set right [expr {[dict get $spine N_[lindex $groups end]] + max($half_via, $half, $strap_end)}]
            }
            rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
            if {!$in_use || $spineless} continue
            foreach item $spines {
                lassign $item owner x
                if {$owner eq $net} {
                    spine_via $x $y [dict get $spine_width $net] [expr {2 * $half}]
                    if {$straps} {
                        strap_via via2 $x $y [expr {[dict get $spine_width $net] / 2}] $half
                    }
                }
            }
        }
    }

    # every spine spans all tracks of the used rows, so that all have one length
    set end [expr {$straps ? max($half_via, [rule via2] / 2 + [rule strap_via_inset]) : $half_via}]
    set low [expr {$dummies * $y_pitch - $clear - $track_span - $end}]
    set high [expr {($dummies + $rows - 1) * $y_pitch - $clear + $end}]
    foreach item [expr {$spineless ? {} : $spines}] {
        lassign $item net x
        set spine_half [expr {[dict get $spine_width $net] / 2}]
        rect metal1 [expr {$x - $spine_half}] $low [expr {$x + $spine_half}] $high

        # With -straps every spine runs in metal3 and metal4 as well, joined
        # along its length by via3 and to its tracks by via2, which lowers
        # the resistance of a tall array's spines several times.
        if {$straps} {
            foreach layer {metal3 metal4} {
                rect $layer [expr {$x - $spine_half}] $low [expr {$x + $spine_half}] $high
            }
            strap_via via3 $x [expr {($low + $high) / 2}] $spine_half [expr {($high - $low) / 2}]
        }
    }
    set outer [ring [list $x1 $y1 $x2 $y2] psubdiff psc]

    # ports on metal2 at the spine ends of the lowest used row
    set ports {}
    set index 1
    foreach group $groups {
        foreach net [list P_$group N_$group] {
            set x [dict get $spine $net]
            set y [expr {$dummies * $y_pitch - $clear - [lindex $depth [lsearch $tracks $net]]}]
            set spine_half [expr {[dict get $spine_width $net] / 2}]
            set half [dict get $half_width [string index $net 0]]
            pin $net metal2 [expr {$x - $spine_half}] [expr {$y - $half}] \
                [expr {$x + $spine_half}] [expr {$y + $half}] $index
            lappend ports $net
            incr index
        }
    }
    ring_pin B $outer $y1 $index
    lappend ports B
    finish_cell $cell $o $ports $devices \
        [list ring $ring pattern $order dummies $dummies kind caparray]
    return $cell
}
