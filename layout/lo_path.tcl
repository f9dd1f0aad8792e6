source lib/lepus/lepus.tcl
source lib/params.tcl

namespace eval lo_path {
    variable folder build/mag

    # Values in nm, project choices.
    variable cell_space 3000        ;# between the rings of neighbouring cells
    variable column_pitch 700       ;# signal and B columns of a crossing, centre to centre
    variable column_width 330       ;# the via2 pad in metal3, so that two pads close together leave no notch
    variable crossing_space 2000    ;# from a crossing's outer B column to a cell's ring
    variable stub_inset 500         ;# from a cell's ring to where its stubs widen
    variable long_stub 20000        ;# a stub longer than this outside its cell widens

    # Signal columns of the crossings before the first and second stages,
    # which carry the lines' and the first stage's currents, are wide. With
    # the least width the first crossing's columns alone put 13 ohm between
    # the coupling capacitors and the first stage.
    variable signal_columns {0 2000 1 1000}
    variable fan_space 1500         ;# from a quad's ring to its nearest source and drain column
    variable row_pitch 800          ;# the two rf rows on metal4
    variable strap_width 2000       ;# metal1 straps between rings
    variable ring_space 3000        ;# from the outermost drawing to the outer ring

    variable placed [dict create]
    variable layouts [dict create]
    variable metal2 {}
    variable ports {lo_p lo_n bb_ip bb_in bb_qp bb_qn rf_p rf_n vbias gate_ip gate_in gate_qp gate_qn vss}
}

# layouts

# A built cell's layout, read once: labels and the bounding box of its paint
# and of its outermost p+ tap, in nm.
proc lo_path::layout {cell} {
    variable folder
    variable layouts
    if {[dict exists $layouts $cell]} {
        return [dict get $layouts $cell]
    }
    set mag [lepus::read_mag [file join $folder $cell.mag]]
    set all {}
    dict for {type boxes} [dict get $mag rects] {
        lappend all {*}$boxes
    }
    set taps [expr {[dict exists $mag rects psubdiff] ? [dict get $mag rects psubdiff] : {}}]
    if {![llength $taps]} {
        error "lo_path: $cell has no p+ tap ring"
    }
    set data [dict create bounds [extent $all] ring [extent $taps] labels [dict create]]
    foreach label [dict get $mag labels] {
        lassign $label text type box
        dict set data labels $text [list $type $box]
    }
    dict set layouts $cell $data
    return $data
}

proc lo_path::extent {boxes} {
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    list $x1 $y1 $x2 $y2
}

# placement

# Magic's orientations as {a b d e}: x' = a x + b y, y' = d x + e y.
proc lo_path::matrix {orientation} {
    set matrices {0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1}}
    if {![dict exists $matrices $orientation]} {
        error "lo_path: orientation $orientation is not one of [join [dict keys $matrices] {, }]"
    }
    dict get $matrices $orientation
}

proc lo_path::apply {transform x y} {
    lassign $transform a b c d e f
    list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]
}

proc lo_path::apply_box {transform box} {
    lassign $box x1 y1 x2 y2
    lassign [apply $transform $x1 $y1] u1 v1
    lassign [apply $transform $x2 $y2] u2 v2
    list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

# Places cell as instance name with its bounding box's lower left corner at
# (x, y), and checks that Magic put it there.
proc lo_path::place {name cell orientation x y} {
    variable placed
    set data [layout $cell]
    lassign [matrix $orientation] a b d e
    lassign [apply_box [list $a $b 0 $d $e 0] [dict get $data bounds]] x1 y1
    set transform [list $a $b [expr {$x - $x1}] $d $e [expr {$y - $y1}]]
    set bounds [apply_box $transform [dict get $data bounds]]

    box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
    if {$orientation eq "0"} {
        set instance [getcell $cell]
    } else {
        set instance [getcell $cell $orientation]
    }
    select cell $instance
    identify $name
    select cell $name
    set drawn [lmap value [box values] {expr {5 * $value}}]
    select clear
    if {$drawn ne $bounds} {
        error "lo_path: Magic placed $name at $drawn nm, not at $bounds nm"
    }
    dict set placed $name [dict create cell $cell transform $transform bounds $bounds \
        ring [apply_box $transform [dict get $data ring]]]
    return $bounds
}

proc lo_path::bounds {name} {
    variable placed
    dict get $placed $name bounds
}

proc lo_path::ring_box {name} {
    variable placed
    dict get $placed $name ring
}

# A port of a placed instance as {layer x y width height}: its label's
# centre and size in lo_path's frame.
proc lo_path::port {name port} {
    variable placed
    set cell [dict get $placed $name cell]
    set labels [dict get [layout $cell] labels]
    if {![dict exists $labels $port]} {
        error "lo_path: $cell has no port $port"
    }
    lassign [dict get $labels $port] layer box
    lassign [apply_box [dict get $placed $name transform] $box] x1 y1 x2 y2
    list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc lo_path::port_y {name port} {
    lindex [port $name $port] 2
}

# metal2 with its net, for the spacing check
proc lo_path::metal2_rect {net x1 y1 x2 y2} {
    variable metal2
    lepus::rect metal2 $x1 $y1 $x2 $y2
    lappend metal2 [list $net $x1 $y1 $x2 $y2]
}

# Every two metal2 boxes of lo_path's own routes on different nets must lie
# met2.2 apart, so that a placement that brings two bands of stubs together
# stops the build before DRC and LVS see it.
proc lo_path::check_metal2 {} {
    variable metal2
    set space [lepus::rule m2_space]
    set problems {}
    set sorted [lsort -integer -index 2 $metal2]
    for {set i 0} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i] net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
            lassign [lindex $sorted $j] other u1 v1 u2 v2
            if {$v1 >= $y2 + $space} break
            if {$net eq $other} continue
            if {$u1 < $x2 + $space && $x1 < $u2 + $space && $v1 < $y2 + $space && $y1 < $v2 + $space} {
                lappend problems "$net at ($x1 $y1 $x2 $y2) and $other at ($u1 $v1 $u2 $v2) nm"
            }
        }
    }
    if {[llength $problems]} {
        error "lo_path: metal2 of different nets closer than met2.2:\n[join [lrange $problems 0 9] \n]"
    }
}

# crossings

# A crossing joins the ports of the cells on its two sides. Each of its four
# nets has one metal3 column, every column spans the same height, and a B
# column stands on each side of every signal column. Each tap is {instance
# port column side shield}: the port's track runs on in metal2 across the
# whole crossing, whatever its column, so every net of one cell takes the
# same length and crosses the same columns. A net that holds two columns
# takes a via on both from each of its stubs. With shield 1 the cell's B
# tracks around the tap run on across the crossing too. The signal columns
# are width wide, the B columns keep the least width. Returns the
# crossing's x span.
proc lo_path::crossing {x0 nets taps {width ""}} {
    variable stub_inset
    variable long_stub
    variable column_pitch
    variable column_width
    if {$width eq ""} {
        set width $column_width
    }
    set count [llength $nets]
    set gap [expr {$column_pitch - $column_width}]
    set columns {}
    set shields [list $x0]
    set x $x0
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x + $column_width / 2 + $gap + $width / 2}]
        lappend columns $x
        set x [expr {$x + $width / 2 + $gap + $column_width / 2}]
        lappend shields $x
    }
    set pad [expr {[lepus::rule via2] / 2 + [lepus::rule via2_end]}]
    set half_pad [expr {$column_width / 2}]
    set reach [expr {max($pad, $width / 2 + [lepus::rule via2_end])}]
    set first [expr {[lindex $columns 0] - $reach}]
    set last [expr {[lindex $columns end] + $reach}]
    set low [expr {[lindex $shields 0] - $pad}]
    set high [expr {[lindex $shields end] + $pad}]

    # shielded groups and their track spacing
    set groups [dict create]
    foreach tap $taps {
        lassign $tap instance port column side shield
        if {$shield} {
            lassign [port $instance $port] - x y - height
            dict lappend groups [list $instance $side $height] [list $x $y [lindex $nets $column]]
        }
    }
    set spacings [dict create]
    dict for {group points} $groups {
        lassign $group instance side
        set tracks [lsort -integer -unique [lmap point $points {lindex $point 1}]]
        if {[llength $tracks] < 2} {
            error "lo_path: $instance has one shielded track on its $side side, which gives no spacing"
        }
        dict set spacings $instance,$side [track_spacing $tracks]
    }

    # Stubs and their vias. Outside its cell a long shielded stub widens
    # to what its B tracks leave free, because a long stub of the track's
    # width added up to a fifth of the first stage's resistance. A short
    # one keeps the track's width, which carries less capacitance.
    set ys {}
    set reaches {}
    foreach tap $taps {
        lassign $tap instance port column side shield
        lassign [port $instance $port] layer x y - height
        if {$layer ne "metal2"} {
            error "lo_path: $instance $port is on $layer, not metal2"
        }
        set net [lindex $nets $column]
        set half [expr {$height / 2}]
        set wide $half
        lassign [ring_box $instance] x1 - x2
        set run [expr {$side eq "left" ? $last - $x2 : $x1 - $first}]
        if {$shield && $run > $long_stub} {
            set spacing [dict get $spacings $instance,$side]
            set free [expr {$spacing - [shield_width $spacing $height] - 2 * ([lepus::rule m2_space] + 60)}]
            set wide [expr {max($half, 5 * ($free / 10))}]
        }
        if {$side eq "left"} {
            set edge [expr {$x2 + $stub_inset}]
            metal2_rect $net $x [expr {$y - $half}] $edge [expr {$y + $half}]
            metal2_rect $net $edge [expr {$y - $wide}] $last [expr {$y + $wide}]
        } else {
            set edge [expr {$x1 - $stub_inset}]
            metal2_rect $net $first [expr {$y - $wide}] $edge [expr {$y + $wide}]
            metal2_rect $net $edge [expr {$y - $half}] $x [expr {$y + $half}]
        }
        foreach k [lsearch -all -exact $nets $net] {
            lepus::via_stack metal2 metal3 [lindex $columns $k] $y x y
            lepus::via_area via2 [lindex $columns $k] $y [expr {$width / 2}] $wide
        }
        lappend ys $y
        lappend reaches [expr {max($wide, $half_pad)}]
    }

    # B stubs around each shielded group, at half its track spacing
    set b_ys {}
    dict for {group points} $groups {
        lassign $group instance side height
        set spacing [dict get $spacings $instance,$side]
        set xs [lmap point $points {lindex $point 0}]
        set inner [expr {$side eq "left" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        set half [expr {[shield_width $spacing $height] / 2}]
        set sorted [lsort -integer -index 1 $points]
        foreach y [shield_offsets [lmap point $sorted {lindex $point 1}] $spacing [lmap point $sorted {lindex $point 2}]] {
            if {$side eq "left"} {
                metal2_rect B $inner [expr {$y - $half}] $high [expr {$y + $half}]
            } else {
                metal2_rect B $low [expr {$y - $half}] $inner [expr {$y + $half}]
            }
            lappend b_ys $y
        }
    }
    set b_ys [lsort -integer -unique $b_ys]

    # columns of one height, over every via area
    set bottom [tcl::mathfunc::min {*}[lmap y $ys reach $reaches {expr {$y - $reach}}]]
    set top [tcl::mathfunc::max {*}[lmap y $ys reach $reaches {expr {$y + $reach}}]]
    set half_column [expr {$width / 2}]
    foreach x $columns {
        lepus::rect metal3 [expr {$x - $half_column}] $bottom [expr {$x + $half_column}] $top
    }
    if {[llength $b_ys]} {
        set bottom [expr {min($bottom, [lindex $b_ys 0] - $half_pad)}]
        set top [expr {max($top, [lindex $b_ys end] + $half_pad)}]
    }
    set half_shield [expr {$column_width / 2}]
    foreach x $shields {
        lepus::rect metal3 [expr {$x - $half_shield}] $bottom [expr {$x + $half_shield}] $top
        foreach y $b_ys {
            lepus::via_stack metal2 metal3 $x $y x y
        }
    }
    return [list $low $high]
}

# A port's centre relative to the lower left corner of the cell's bounding
# box once placed in an orientation.
proc lo_path::relative {cell orientation port} {
    set data [layout $cell]
    lassign [matrix $orientation] a b d e
    set transform [list $a $b 0 $d $e 0]
    lassign [apply_box $transform [dict get $data bounds]] x1 y1
    set labels [dict get $data labels]
    if {![dict exists $labels $port]} {
        error "lo_path: $cell has no port $port"
    }
    lassign [apply_box $transform [lindex [dict get $labels $port] 1]] u1 v1 u2 v2
    list [expr {($u1 + $u2) / 2 - $x1}] [expr {($v1 + $v2) / 2 - $y1}]
}

proc lo_path::size {cell} {
    lassign [dict get [layout $cell] bounds] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# The width of the B track between two signal tracks of one cell, from
# their spacing and width and the cells' shielded track space.
proc lo_path::shield_width {spacing height} {
    set width [expr {$spacing - $height - 2 * [lepus::rule shielded_track_space]}]
    if {$width < [lepus::rule via1]} {
        error "lo_path: tracks $height nm wide at $spacing nm leave no B track between them"
    }
    return $width
}

# The y of the B tracks of a band of tracks at ys, half a spacing beside
# each track. Given the tracks' nets, in the order of ys, two neighbouring
# tracks of one net take no B track between them.
proc lo_path::shield_offsets {ys spacing {nets {}}} {
    if {![llength $nets]} {
        return [lsort -integer -unique [concat {*}[lmap y $ys {list [expr {$y - $spacing / 2}] [expr {$y + $spacing / 2}]}]]]
    }
    set offsets [list [expr {[lindex $ys 0] - $spacing / 2}]]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] first [lrange $nets 0 end-1] second [lrange $nets 1 end] {
        if {$first ne $second} {
            lappend offsets [expr {($a + $b) / 2}]
        }
    }
    lappend offsets [expr {[lindex $ys end] + $spacing / 2}]
    lsort -integer -unique $offsets
}

# The spacing of a band of shielded tracks at ys, the largest gap, which
# holds a B track. A cell that runs two tracks of one net side by side,
# such as a tied quad's gates, has smaller gaps within each pair.
proc lo_path::track_spacing {ys} {
    set ys [lsort -integer $ys]
    set spacing 0
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        set spacing [expr {max($spacing, $b - $a)}]
    }
    return $spacing
}

# The y span of the metal2 of a shielded band of tracks of one height at
# ys: the tracks and the B tracks half a spacing beyond them.
proc lo_path::shielded_span {ys height} {
    set ys [lsort -integer $ys]
    set spacing [track_spacing $ys]
    set half [expr {[shield_width $spacing $height] / 2}]
    list [expr {[lindex $ys 0] - $spacing / 2 - $half}] [expr {[lindex $ys end] + $spacing / 2 + $half}]
}

# the span of a cell's band of ports in an orientation, relative to the
# lower left corner of its bounding box
proc lo_path::relative_band {cell orientation ports} {
    lassign [lindex [dict get [layout $cell] labels [lindex $ports 0]] 1] - y1 - y2
    shielded_span [lmap port $ports {lindex [relative $cell $orientation $port] 1}] [expr {$y2 - $y1}]
}

# the span of a placed instance's band of ports
proc lo_path::band {name ports} {
    shielded_span [lmap port $ports {port_y $name $port}] [lindex [port $name [lindex $ports 0]] 4]
}

# Places cell so that the given port's centre lands at y, its bounding box's
# left edge at x.
proc lo_path::place_at_port {name cell orientation x port y} {
    lassign [relative $cell $orientation $port] - dy
    place $name $cell $orientation $x [expr {$y - $dy}]
}

proc lo_path::node {stage phase} {
    if {$stage == 0} {
        return [dict get {ip line_p qp line_p in line_n qn line_n} $phase]
    }
    if {$stage == [dict get $lepus::params stage_count]} {
        return gate_$phase
    }
    return s${stage}_$phase
}

# the signal column width of the crossing before stage + 1
proc lo_path::signal_width {stage} {
    variable signal_columns
    if {[dict exists $signal_columns $stage]} {
        return [dict get $signal_columns $stage]
    }
    variable column_width
    return $column_width
}

proc lo_path::crossing_width {count {width ""}} {
    variable column_pitch
    variable column_width
    if {$width eq ""} {
        set width $column_width
    }
    expr {$count * (2 * $column_pitch - $column_width + $width)}
}

# metal1 from the top of one ring to the bottom of the ring above it
proc lo_path::tie {lower upper x} {
    variable strap_width
    set inset [expr {([lepus::rule tap_width] - [lepus::rule tap_m1]) / 2}]
    set low [expr {[lindex $lower 3] - $inset - [lepus::rule tap_m1]}]
    set high [expr {[lindex $upper 1] + $inset + [lepus::rule tap_m1]}]
    set half [expr {$strap_width / 2}]
    lepus::rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc lo_path::centre_x {name} {
    lassign [bounds $name] x1 - x2
    lepus::on_grid [expr {($x1 + $x2) / 2.0}]
}

# Tracks of a placed cell run on in metal2 from their ports to x, with the
# cell's B tracks half a spacing beyond them. Returns the ports' {net y
# height} at x.
proc lo_path::run_out {name ports nets x} {
    set ys {}
    set results {}
    foreach port $ports net $nets {
        lassign [port $name $port] layer px y - height
        set half [expr {$height / 2}]
        metal2_rect $net [expr {min($px, $x)}] [expr {$y - $half}] [expr {max($px, $x)}] [expr {$y + $half}]
        lappend ys $y
        lappend results [list $net $y $height]
    }
    set ys [lsort -integer $ys]
    set spacing [track_spacing $ys]
    set half [expr {[shield_width $spacing $height] / 2}]
    foreach y [shield_offsets $ys $spacing] {
        set px [lindex [port $name [lindex $ports 0]] 1]
        metal2_rect B [expr {min($px, $x)}] [expr {$y - $half}] [expr {max($px, $x)}] [expr {$y + $half}]
    }
    return $results
}

proc lo_path::build {} {
    variable cell_space
    variable column_pitch
    variable column_width
    variable crossing_space
    variable fan_space
    variable row_pitch
    variable ring_space
    variable ports
    set stages [dict get $lepus::params stage_count]
    set phases {ip qp in qn}
    set groups {A B C D}
    set pad [expr {[lepus::rule via2] / 2 + [lepus::rule via2_end]}]

    lepus::start_cell lo_path

    # coupling capacitors at the left edge, the isolation resistors under them
    set left [expr {[crossing_width 1] + $crossing_space}]
    place_at_port coupling coupling_cap h $left P_P 0

    # Stages: each capacitor turned so that its channel lies near its top,
    # on y = 0 where the bands allow, and its resistor above it. Bands of
    # one crossing must not overlap, so each cell moves up until its band
    # clears the band of the cell before it.
    set margin [expr {[lepus::rule m2_space] + 200}]
    set line_x [expr {[lindex [bounds coupling] 2] + $crossing_space}]
    set x [expr {$line_x + [crossing_width 2] + $crossing_space}]
    set crossing_x(0) $x
    set x [expr {$x + [crossing_width 4 [signal_width 0]] + $crossing_space}]
    lassign [relative_band mixer_i 180 {G_A G_B G_C G_D}] low high
    set quad_band [expr {$high - $low}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set cap pp_stage${stage}_cap
        set res pp_stage${stage}_res
        set y [expr {-[lindex [relative $cap 180 P_A] 1]}]
        set floor [lindex [expr {$stage > 1 ? [band stage[expr {$stage - 1}]_cap {P_A P_B P_C P_D}] : [band coupling {P_P P_N}]}] 1]
        set y [expr {max($y, $floor + $margin - [lindex [relative_band $cap 180 {N_A N_B N_C N_D}] 0])}]
        place stage${stage}_cap $cap 180 $x $y
        lassign [bounds stage${stage}_cap] - - right top
        lassign [size $res] width

        # The resistor's bands clear its own capacitor's bands on both
        # crossings, which paired capacitor tracks make tall.
        set y [expr {$top + $cell_space}]
        set y [expr {max($y, [lindex [band stage${stage}_cap {N_A N_B N_C N_D}] 1] + $margin - [lindex [relative_band $res 0 {P_A P_B P_C P_D}] 0])}]
        set y [expr {max($y, [lindex [band stage${stage}_cap {P_A P_B P_C P_D}] 1] + $margin - [lindex [relative_band $res 0 {N_A N_B N_C N_D}] 0])}]
        if {$stage > 1} {
            set floor [lindex [band stage[expr {$stage - 1}]_res {N_A N_B N_C N_D}] 1]
            set y [expr {max($y, $floor + $margin - [lindex [relative_band $res 0 {P_A P_B P_C P_D}] 0])}]
        }

        # the last resistor's outputs above the I quad's gates
        if {$stage == $stages} {
            set floor [expr {[lindex [band stage${stage}_cap {P_A P_B P_C P_D}] 1] + $margin + $quad_band}]
            set y [expr {max($y, $floor + $margin - [lindex [relative_band $res 0 {N_A N_B N_C N_D}] 0])}]
        }
        place stage${stage}_res $res 0 [expr {$right - $width}] $y
        set crossing_x($stage) [expr {$right + $crossing_space}]
        set x [expr {$crossing_x($stage) + [crossing_width 4 [signal_width $stage]] + $crossing_space}]
    }

    # isolation resistors under the coupling capacitors, their line band
    # below the coupling capacitors' band
    set floor [lindex [band coupling {P_P P_N}] 0]
    set below_band [expr {$floor - $margin - [lindex [relative_band isolation_res 0 {N_P N_N}] 1]}]
    set below_ring [expr {[lindex [bounds coupling] 1] - $cell_space - [lindex [size isolation_res] 1]}]
    place isolation_res isolation_res 0 $left [expr {min($below_band, $below_ring)}]

    # The isolation resistors join the lines in a crossing of their own
    # beside the coupling capacitors, so that the first crossing's columns
    # need not reach down to them.
    set taps {}
    foreach column {0 1} port {P_P P_N} {
        lappend taps [list coupling $port $column left 1]
    }
    foreach column {0 1} port {N_P N_N} {
        lappend taps [list isolation_res $port $column left 1]
    }
    crossing $line_x {line_p line_n} $taps

    # crossings between stages
    set taps {}
    foreach column {0 2} port {P_P P_N} {
        lappend taps [list coupling $port $column left 1]
    }
    for {set stage 1} {$stage <= $stages + 1} {incr stage} {
        set nets [lmap phase $phases {node [expr {$stage - 1}] $phase}]
        if {$stage > 1} {
            set before [expr {$stage - 1}]
            set taps {}
            foreach group $groups column {0 1 2 3} {
                lappend taps [list stage${before}_res N_$group $column left 1]
                lappend taps [list stage${before}_cap P_$group $column left 1]
            }
        }
        if {$stage <= $stages} {
            foreach group $groups column {0 1 2 3} {
                lappend taps [list stage${stage}_res P_$group $column right 1]
                lappend taps [list stage${stage}_cap N_$group [expr {($column + 1) % 4}] right 1]
            }
            crossing $crossing_x([expr {$stage - 1}]) $nets $taps [signal_width [expr {$stage - 1}]]
        }
    }
    set gate_nets [lmap phase $phases {node $stages $phase}]
    set gate_taps $taps

    # Mixer quads right of the last crossing, turned so that their ports
    # face right and their gate tracks face the last stage's output band, Q
    # below it and I above it. The gate tracks run on across each quad to
    # the crossing, so both quads' gate routes are mirror images.
    set quad_x [expr {$crossing_x($stages) + [crossing_width 4] + $crossing_space}]
    lassign [band stage${stages}_cap {P_A P_B P_C P_D}] low high
    set gates {G_A G_B G_C G_D}
    place mixer_q mixer_q h $quad_x [expr {$low - $margin - [lindex [relative_band mixer_q h $gates] 1]}]
    place mixer_i mixer_i 180 $quad_x [expr {$high + $margin - [lindex [relative_band mixer_i 180 $gates] 0]}]
    foreach quad {mixer_i mixer_q} columns {{0 2 0 2} {1 3 1 3}} {
        foreach group $groups column $columns {
            lappend gate_taps [list $quad G_$group $column right 1]
        }
    }
    crossing $crossing_x($stages) $gate_nets $gate_taps

    # Sources and drains run right to a metal3 column a net. The rf columns
    # join both quads, the baseband columns run down to the baseband
    # capacitors and the edge.
    set right_x [expr {[lindex [bounds mixer_i] 2] + $fan_space}]
    set right_nets {rf_p rf_n bb_ip bb_in bb_qp bb_qn}
    set quad_nets {
        mixer_i {D_A rf_p D_B rf_n D_C rf_n D_D rf_p S_A bb_ip S_B bb_ip S_C bb_in S_D bb_in}
        mixer_q {D_A rf_n D_B rf_p D_C rf_p D_D rf_n S_A bb_qp S_B bb_qp S_C bb_qn S_D bb_qn}
    }
    set half_column [expr {$column_width / 2}]
    set spans [dict create]
    foreach quad {mixer_i mixer_q} {
        set far 0
        dict for {port net} [dict get $quad_nets $quad] {
            set far [expr {max($far, [lsearch $right_nets $net])}]
        }
        set end [expr {$right_x + $far * $column_pitch + $pad}]
        dict for {port net} [dict get $quad_nets $quad] {
            lassign [port $quad $port] - px y - height
            set half [expr {$height / 2}]
            metal2_rect $net $px [expr {$y - $half}] $end [expr {$y + $half}]
            lepus::via_stack metal2 metal3 [expr {$right_x + [lsearch $right_nets $net] * $column_pitch}] $y x y
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
            } else {
                dict set spans $net [list $y $y]
            }
        }
    }

    # baseband capacitors right of the columns and below the quads
    set baseband_x [expr {$right_x + [llength $right_nets] * $column_pitch + $crossing_space}]
    lassign [size baseband_cap] - height
    place baseband baseband_cap 0 $baseband_x [expr {[lindex [bounds mixer_q] 1] - $cell_space - $height}]
    set bb_x [expr {$right_x + 2 * $column_pitch - $pad}]
    set baseband_rows [run_out baseband {P_IP P_IN P_QP P_QN} {bb_ip bb_in bb_qp bb_qn} $bb_x]
    foreach item $baseband_rows {
        lassign $item net y
        lepus::via_stack metal2 metal3 [expr {$right_x + [lsearch $right_nets $net] * $column_pitch}] $y x y
    }

    # baseband capacitors' bottom plates to their own ring
    set ring_x [expr {[lindex [ring_box baseband] 2] - [lepus::rule tap_width] / 2}]
    foreach port {N_IP N_IN N_QP N_QN} {
        lassign [port baseband $port] - px y - height
        metal2_rect B $px [expr {$y - $height / 2}] $ring_x [expr {$y + $height / 2}]
        lepus::via1 $ring_x $y
    }

    # isolation resistors' vbias band on a column left of them
    set vbias_x [expr {$left - $crossing_space - [crossing_width 1]}]
    crossing $vbias_x {vbias} {{isolation_res P_P 0 right 1} {isolation_res P_N 0 right 1}}

    check_metal2

    # outer ring around all that is drawn
    select top cell
    lassign [lmap value [box values] {expr {5 * $value}}] x1 y1 x2 y2
    set inner [list [expr {$x1 - $ring_space}] [expr {$y1 - $ring_space}] [expr {$x2 + $ring_space}] [expr {$y2 + $ring_space}]]
    set outer [lepus::ring $inner psubdiff psc]
    lassign $outer X1 Y1 X2 Y2

    # right columns, the baseband ones down to the edge
    foreach net $right_nets {
        set column [expr {$right_x + [lsearch $right_nets $net] * $column_pitch}]
        lassign [dict get $spans $net] low high
        set low [expr {$low - 165}]
        set high [expr {$high + 165}]
        if {[string match bb_* $net]} {
            set low $Y1
        }
        lepus::rect metal3 [expr {$column - $half_column}] $low [expr {$column + $half_column}] $high
    }

    # ports at the edges
    set edge [dict create]
    foreach item [run_out coupling {N_P N_N} {lo_p lo_n} $X1] {
        lassign $item net y height
        dict set edge $net [list metal2 $X1 [expr {$y - $height / 2}] [expr {$X1 + 280}] [expr {$y + $height / 2}]]
    }
    # rf leaves on metal4 over the baseband columns from the top of its column
    set top [expr {max([lindex [dict get $spans rf_p] 1], [lindex [dict get $spans rf_n] 1])}]
    foreach net {rf_p rf_n} offset {1 2} {
        set column [expr {$right_x + [lsearch $right_nets $net] * $column_pitch}]
        set row [expr {$top + $offset * $row_pitch}]
        lepus::rect metal3 [expr {$column - $half_column}] [lindex [dict get $spans $net] 1] [expr {$column + $half_column}] $row
        lepus::via_stack metal3 metal4 $column $row y x
        lepus::wire metal4 $column_width [list $column $row [expr {$X2 - $half_column}] $row]
        dict set edge $net [list metal4 [expr {$X2 - 300}] [expr {$row - $half_column}] $X2 [expr {$row + $half_column}]]
    }
    foreach net {bb_ip bb_in bb_qp bb_qn} {
        set column [expr {$right_x + [lsearch $right_nets $net] * $column_pitch}]
        dict set edge $net [list metal3 [expr {$column - $half_column}] $Y1 [expr {$column + $half_column}] [expr {$Y1 + 300}]]
    }
    set column [expr {$vbias_x + $column_pitch}]
    lassign [port isolation_res P_P] - - y
    lepus::rect metal3 [expr {$column - $half_column}] $Y1 [expr {$column + $half_column}] $y
    dict set edge vbias [list metal3 [expr {$column - $half_column}] $Y1 [expr {$column + $half_column}] [expr {$Y1 + 300}]]

    # gate nets at the gate end of their routes
    foreach net {gate_ip gate_in gate_qp gate_qn} quad {mixer_i mixer_i mixer_q mixer_q} port {G_A G_B G_A G_B} {
        lassign [port $quad $port] - px y - height
        set x [expr {[lindex [ring_box $quad] 0] - 400}]
        dict set edge $net [list metal2 [expr {$x - 140}] [expr {$y - $height / 2}] [expr {$x + 140}] [expr {$y + $height / 2}]]
    }

    # One ground: every ring tied to the ring above it or to the outer
    # ring. The outer ring's sides stand in as boxes whose inner edge is the
    # side's inner edge.
    set band [lepus::rule tap_width]
    set top_side [list $X1 [expr {$Y2 - $band}] $X2 $Y2]
    set bottom_side [list $X1 $Y1 $X2 [expr {$Y1 + $band}]]
    tie [ring_box coupling] $top_side [centre_x coupling]
    tie [ring_box isolation_res] [ring_box coupling] [centre_x isolation_res]
    tie $bottom_side [ring_box isolation_res] [centre_x isolation_res]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        tie [ring_box stage${stage}_res] $top_side [centre_x stage${stage}_res]
        tie [ring_box stage${stage}_cap] [ring_box stage${stage}_res] [centre_x stage${stage}_res]
    }
    tie [ring_box mixer_i] $top_side [centre_x mixer_i]
    tie [ring_box mixer_q] [ring_box mixer_i] [centre_x mixer_q]
    tie $bottom_side [ring_box baseband] [centre_x baseband]

    # labels in the schematic's port order
    set index 1
    foreach net $ports {
        if {$net eq "vss"} {
            lepus::ring_pin vss $outer [expr {$Y1 + 1000}] $index
        } else {
            lassign [dict get $edge $net] layer a b c d
            lepus::pin $net $layer $a $b $c $d $index
        }
        incr index
    }
    property lepus_ring 1
    return $outer
}

# build only when Magic runs this file, not when a test sources it
if {[file normalize [lindex $argv end]] ne [file normalize [info script]]} {
    return
}
# An absolute search path, because Magic writes the path of each use as it
# was found, and a relative one would be read from lo_path's own folder.
addpath [file normalize build/mag]
if {[catch {lo_path::build} problem]} {
    puts stderr "lo_path: $problem"
    exit 1
}
lepus::save_cell lo_path build/mag
puts "built lo_path"
quit -noprompt
