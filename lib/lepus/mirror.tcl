# Units of a palindrome of r units REF and n units OUT, the odd count (if
# any) at the centre and REF spread evenly over each half.
proc lepus::mirror_palindrome {r n} {
    set half_r [expr {$r / 2}]
    set half_n [expr {$n / 2}]
    set count [expr {$half_r + $half_n}]
    set half [lrepeat $count OUT]
    for {set i 0} {$i < $half_r} {incr i} {
        lset half [expr {int(($i + 0.5) * $count / $half_r)}] REF
    }
    set centre {}
    if {$r % 2} {
        set centre REF
    } elseif {$n % 2} {
        set centre OUT
    }
    return [concat $half $centre [lreverse $half]]
}

# Finger owners of a 1:ratio mirror whose reference has fingers fingers. The
# row is built of units of two fingers that share a drain. Order cc is a
# palindrome: of whole units when the two unit counts are not both odd,
# otherwise with one OUT finger at each end. Order id repeats REF among the
# OUT units, half of them before it and half after.
proc lepus::mirror_sequence {pattern fingers ratio} {
    if {$fingers % 2} {
        if {$pattern eq "cc"} {
            error "lepus: -fingers $fingers with -ratio $ratio has no exact centroid in a common-centroid mirror, whose reference is drawn in units of two fingers; use an even count"
        }
        error "lepus: -fingers $fingers is odd; a mirror is drawn in units of two fingers that share a drain"
    }
    set r [expr {$fingers / 2}]
    set n [expr {$ratio * $r}]
    switch -- $pattern {
        cc {
            set ends {}
            if {$r % 2 && $n % 2} {
                set ends OUT
                incr n -1
            }
            set units [mirror_palindrome $r $n]
        }
        id {
            set units {}
            for {set i 0} {$i < $r} {incr i} {
                lappend units {*}[lrepeat [expr {$ratio / 2}] OUT] REF {*}[lrepeat [expr {$ratio - $ratio / 2}] OUT]
            }
            set ends {}
        }
        default {
            error "lepus: -pattern $pattern is unknown; use id or cc"
        }
    }
    set owners $ends
    foreach unit $units {
        lappend owners $unit $unit
    }
    lappend owners {*}$ends
    return $owners
}

# A reference device, its gate tied to its drain, and an output device of
# ratio times its fingers, in one row with dummies and ring.
proc lepus::mirror {args} {
    set o [options {device nfet_01v8_lvt pattern "" w "" l "" fingers "" ratio "" dummies 1 ring 1
        name "" kit sky130A out build} {device pattern w l fingers ratio dummies ring kit out} $args]
    lassign [mos_options $o mirror] device w l fingers dummies ring
    set ratio [count ratio [dict get $o ratio] 1]
    set pattern [dict get $o pattern]
    set owners [mirror_sequence $pattern $fingers $ratio]
    set nets [strip_nets $owners]
    set cell [dict get $o name]
    if {$cell eq ""} {
        set cell mirror_[device_info $device tag]_${pattern}_w[size_tag $w]_l[size_tag $l]_f${fingers}_r$ratio
        if {$dummies != 1} {
            append cell _d$dummies
        }
    }
    check_name $cell

    set ports {D_REF D_OUT S B}
    start_cell $cell
    set row [draw_row $device $w $l [list [list $owners $nets]] {REF G OUT G} {S D_OUT D_REF} {G} $dummies {{D_REF G}}]
    row_pins $row $ports
    set devices [row_devices $row $device $w $l {REF D_REF OUT D_REF} {REF S OUT S} $dummies]
    finish_cell $cell [dict get $o out] $ports $devices \
        [list ring $ring pattern $pattern dummies $dummies kind mirror]
    return $cell
}
