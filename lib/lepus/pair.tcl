# Finger owners of a matched pair, left to right: fingers per device each.
proc lepus::pair_sequence {pattern fingers} {
    set owners {}
    switch -- $pattern {
        cc {
            if {$fingers % 2} {
                error "lepus: -fingers $fingers per device has no exact centroid in a common-centroid row; use an even count"
            }
            for {set i 0} {$i < $fingers / 2} {incr i} {
                lappend owners A B B A
            }
        }
        id {
            if {$fingers % 2 == 0} {
                for {set i 0} {$i < $fingers / 2} {incr i} {
                    lappend owners A A B B
                }
            } else {
                lappend owners A
                for {set i 0} {$i < ($fingers - 1) / 2} {incr i} {
                    lappend owners B B A A
                }
                lappend owners B
            }
        }
        default {
            error "lepus: -pattern $pattern is unknown; use id or cc"
        }
    }
    return $owners
}

# Strip nets for a finger sequence with a common source: a strip between
# fingers of two devices must be source, and strips alternate source and drain.
proc lepus::strip_nets {owners} {
    set count [llength $owners]
    set first -1
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $owners $k-1] ne [lindex $owners $k]} {
            set first $k
            break
        }
    }
    if {$first < 0} {
        error "lepus: a row of one device has no source strip to share"
    }
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        if {($k - $first) % 2 == 0} {
            lappend nets S
            continue
        }
        set left [expr {$k > 0 ? [lindex $owners $k-1] : ""}]
        set right [expr {$k < $count ? [lindex $owners $k] : ""}]
        if {$left ne "" && $right ne "" && $left ne $right} {
            error "lepus: fingers $left and $right would share a drain strip"
        }
        lappend nets D_[expr {$left ne "" ? $left : $right}]
    }
    return $nets
}

# Dummy island of count fingers from x0, every terminal joined in local
# interconnect; the bottom bar runs on to rail_x, the middle of the ring.
proc lepus::dummy_island {device x0 w l count rail_x} {
    set owners [lrepeat $count dummy]
    set row [finger_row $device $x0 $w $l $owners [lrepeat [expr {$count + 1}] B] 0]
    set strips [dict get $row strips]
    set half [expr {[rule li_width] / 2}]
    set pad_y [dict get $row pad_y]

    # pads to the outer strip, strips to a bottom bar
    set bar_top [expr {-[rule li_space] - 60}]
    set bar_bottom [expr {$bar_top - [rule li_width]}]
    foreach x $strips column [dict get $row columns] {
        rect locali [expr {$x - $half}] $bar_bottom [expr {$x + $half}] [lindex $column 0]
    }
    set xs [concat $strips [dict get $row gates] $rail_x]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set reach [expr {$rail_x < $x0 ? 0 : 1}]
    set side [expr {$reach ? "end" : 0}]
    set outer [lindex $strips $side]
    set gates [dict get $row gates]
    set pad_low [expr {$pad_y - 2 * $half}]
    set pad_high [expr {$pad_y + 2 * $half}]
    rect locali [expr {min($outer, [lindex $gates 0]) - $half}] $pad_low \
        [expr {max($outer, [lindex $gates end]) + $half}] $pad_high
    rect locali [expr {$outer - $half}] [lindex [dict get $row columns] $side 1] \
        [expr {$outer + $half}] $pad_high
    rect locali [expr {$left - $half}] $bar_bottom [expr {$right + $half}] $bar_top
    return $row
}

proc lepus::pair {args} {
    set o [options {device nfet_01v8_lvt pattern "" w "" l "" fingers "" dummies 1 ring 1
        name "" kit sky130A out build} {device pattern w l fingers dummies ring kit out} $args]
    check_kit [dict get $o kit]
    set device [dict get $o device]
    check_device $device
    set w [nm w [dict get $o w]]
    set l [nm l [dict get $o l]]
    set fingers [count fingers [dict get $o fingers] 1]
    set dummies [count dummies [dict get $o dummies] 0]
    set ring [flag ring [dict get $o ring]]
    if {!$ring} {
        error "lepus: -ring 0 is not drawn yet; a pair takes its body tap from the ring"
    }
    check_size $device $w $l
    set pattern [dict get $o pattern]
    set owners [pair_sequence $pattern $fingers]
    set nets [strip_nets $owners]
    set cell [dict get $o name]
    if {$cell eq ""} {
        set cell pair_[device_info $device tag]_${pattern}_w[size_tag $w]_l[size_tag $l]_f$fingers
        if {$dummies != 1} {
            append cell _d$dummies
        }
    }
    check_name $cell

    start_cell $cell
    set row [finger_row $device 0 $w $l $owners $nets]
    set left [dict get $row left]
    set right [dict get $row right]
    set space [rule diff_space]
    set margin 400
    set island [expr {2 * [rule diff_end] + $dummies * $l + ($dummies - 1) * [strip_width $l]}]
    set x1 [expr {$dummies ? $left - $space - $island - $margin : $left - $margin}]
    set x2 [expr {$dummies ? $right + $space + $island + $margin : $right + $margin}]
    if {$dummies} {
        set band [expr {[rule tap_width] / 2}]
        dummy_island $device [expr {$left - $space - $island}] $w $l $dummies [expr {$x1 - $band}]
        dummy_island $device [expr {$right + $space}] $w $l $dummies [expr {$x2 + $band}]
    }

    # drain and source tracks below, gate tracks above, in metal2
    set half [expr {[rule via1] / 2}]
    set pitch [expr {[rule via1] + [rule m2_space] + 20}]
    set reach [expr {$half + [rule via1_end]}]
    set tracks [dict create]
    set y [expr {-[rule poly_endcap] - 140 - $half}]
    foreach net {S D_A D_B} {
        dict set tracks $net $y
        set y [expr {$y - $pitch}]
    }
    set y [expr {[dict get $row pad_y] + 2 * $pitch}]
    foreach net {G_A G_B} {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set m1 [expr {[rule contact] / 2 + [rule m1_side]}]
    foreach x [dict get $row strips] net $nets column [dict get $row columns] {
        set y [dict get $tracks $net]
        rect metal1 [expr {$x - $m1}] [expr {$y - $reach}] [expr {$x + $m1}] [lindex $column 1]
        via1 $x $y
    }
    foreach x [dict get $row gates] owner $owners pad [dict get $row pads] {
        set y [dict get $tracks G_$owner]
        rect metal1 [expr {$x - $m1}] [lindex $pad 0] [expr {$x + $m1}] [expr {$y + $reach}]
        via1 $x $y
    }
    set strips [dict get $row strips]
    set gates [dict get $row gates]
    foreach net {S D_A D_B} {
        set y [dict get $tracks $net]
        rect metal2 [expr {[lindex $strips 0] - $reach}] [expr {$y - $half}] \
            [expr {[lindex $strips end] + $reach}] [expr {$y + $half}]
    }
    foreach net {G_A G_B} {
        set y [dict get $tracks $net]
        rect metal2 [expr {[lindex $gates 0] - $reach}] [expr {$y - $half}] \
            [expr {[lindex $gates end] + $reach}] [expr {$y + $half}]
    }

    set y1 [expr {[dict get $tracks D_B] - $reach - $margin}]
    set y2 [expr {[dict get $tracks G_B] + $reach + $margin}]
    set outer [ring [list $x1 $y1 $x2 $y2] [device_info $device tap] [device_info $device tapcontact]]

    # ports on metal in the top cell
    set index 1
    foreach net {D_A D_B G_A G_B S} {
        set y [dict get $tracks $net]
        set x [expr {$net in {G_A G_B} ? [lindex $gates 0] : [lindex $strips 0]}]
        pin $net metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
        incr index
    }
    ring_pin B $outer $y1 $index

    # one subcircuit line per drawn finger, dummies included
    set model [device_info $device model]
    set devices {}
    set number(A) 0
    set number(B) 0
    foreach owner $owners first [lrange $nets 0 end-1] second [lrange $nets 1 end] {
        set drain [expr {$first eq "S" ? $second : $first}]
        lappend devices [list $owner[incr number($owner)] [list $drain G_$owner S B] $model $w $l]
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend devices [list DUMMY$i {B B B B} $model $w $l]
    }
    finish_cell $cell [dict get $o out] {D_A D_B G_A G_B S B} $devices \
        [list ring $ring pattern $pattern dummies $dummies kind pair]
    return $cell
}
