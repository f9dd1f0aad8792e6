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
    lassign [mos_options $o pair] device w l fingers dummies ring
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
    validate_name $cell

    start_cell $cell
    set gates {A G_A B G_B}
    set row [draw_row $device $w $l [list [list $owners $nets]] $gates {S D_A D_B} {G_A G_B} $dummies]
    set ports [mos_ports $device {D_A D_B G_A G_B S}]
    row_pins $row $ports
    set devices [row_devices $row $device $w $l $gates {A S B S} $dummies]
    finish_cell $cell [dict get $o out] $ports $devices \
        [list ring $ring pattern $pattern dummies $dummies kind pair]
    return $cell
}
