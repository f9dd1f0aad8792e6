# A row of total units, r of them REF spread evenly and the rest OUT.
proc lepus::mirror_spread {r total} {
    set units [lrepeat $total OUT]
    for {set i 0} {$i < $r} {incr i} {
        lset units [expr {int(($i + 0.5) * $total / $r)}] REF
    }
    return $units
}

# Units of a palindrome of r units REF and n units OUT, the odd count (if
# any) at the centre and REF spread evenly over each half.
proc lepus::mirror_palindrome {r n} {
    set half_r [expr {$r / 2}]
    set half [mirror_spread $half_r [expr {$half_r + $n / 2}]]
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
# otherwise with one OUT finger at each end. Order id spreads the REF units
# evenly among the OUT units.
proc lepus::mirror_sequence {pattern fingers ratio} {
    if {$pattern ni {cc id}} {
        error "lepus: -pattern $pattern is unknown; use id or cc"
    }
    if {$fingers % 2} {
        if {$pattern eq "cc"} {
            error "lepus: -fingers $fingers with -ratio $ratio has no exact centroid in a common-centroid mirror, whose reference is drawn in units of two fingers; use an even count"
        }
        error "lepus: -fingers $fingers is odd; a mirror is drawn in units of two fingers that share a drain"
    }
    set output [expr {$ratio * $fingers}]
    if {abs($output - round($output)) > 1e-9 || round($output) % 2} {
        error "lepus: -ratio $ratio with -fingers $fingers gives [format %g $output] output fingers, which do not fill units of two fingers"
    }
    set r [expr {$fingers / 2}]
    set n [expr {round($output) / 2}]
    set ends {}
    if {$pattern eq "cc"} {
        if {$r % 2 && $n % 2} {
            set ends OUT
            incr n -1
        }
        set units [mirror_palindrome $r $n]
    } else {
        set units [mirror_spread $r [expr {$r + $n}]]
    }
    set owners $ends
    foreach unit $units {
        lappend owners $unit $unit
    }
    lappend owners {*}$ends
    return $owners
}

# A mirror ratio, a number above 0 that names the cell as r7p5 for 7.5.
proc lepus::ratio_value {value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e6}} fine] || !$fine} {
        error "lepus: -ratio \"$value\" is not a number above 0"
    }
    return [format %g $value]
}

# A reference device, its gate tied to its drain, and an output device of
# ratio times its fingers, in one row with dummies and ring.
proc lepus::mirror {args} {
    set o [options {device nfet_01v8_lvt pattern "" w "" l "" fingers "" ratio "" dummies 1 ring 1
        name "" kit sky130A out build} {device pattern w l fingers ratio dummies ring kit out} $args]
    lassign [mos_options $o mirror] device w l fingers dummies ring
    set ratio [ratio_value [dict get $o ratio]]
    set pattern [dict get $o pattern]
    set owners [mirror_sequence $pattern $fingers $ratio]
    set nets [strip_nets $owners]
    set cell [dict get $o name]
    if {$cell eq ""} {
        set cell mirror_[device_info $device tag]_${pattern}_w[size_tag $w]_l[size_tag $l]_f${fingers}_r[string map {. p} $ratio]
        if {$dummies != 1} {
            append cell _d$dummies
        }
    }
    validate_name $cell

    set ports [mos_ports $device {D_REF D_OUT S}]
    start_cell $cell
    set row [draw_row $device $w $l [list [list $owners $nets]] {REF G OUT G} {S D_OUT D_REF} {G} $dummies {{D_REF G}}]
    row_pins $row $ports
    set devices [row_devices $row $device $w $l {REF D_REF OUT D_REF} {REF S OUT S} $dummies]
    finish_cell $cell [dict get $o out] $ports $devices \
        [list ring $ring pattern $pattern dummies $dummies kind mirror]
    return $cell
}
