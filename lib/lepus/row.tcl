# The options that every MOS generator shares, checked: returns device, w and
# l (nm), fingers, dummies and ring.
proc lepus::mos_options {o kind} {
    validate_kit [dict get $o kit]
    set device [dict get $o device]
    validate_device $device
    set w [nm w [dict get $o w]]
    set l [nm l [dict get $o l]]
    set fingers [count fingers [dict get $o fingers] 1]
    set dummies [count dummies [dict get $o dummies] 0]
    set ring [flag ring [dict get $o ring]]
    if {!$ring} {
        error "lepus: -ring 0 is not drawn yet; a $kind takes its body tap from the ring"
    }
    validate_size $device $w $l
    return [list $device $w $l $fingers $dummies $ring]
}

# The ports of a MOS cell: those given, then B, then SUB for a device that
# sits in a well inside a substrate ring.
proc lepus::mos_ports {device ports} {
    lappend ports B
    if {[device_info $device well] ne ""} {
        lappend ports SUB
    }
    return $ports
}

# A row of MOS fingers with dummies, metal2 tracks and the ring, as every MOS
# generator draws it. islands lists the diffusion islands left to right, each
# {owners nets}: the gate owner of each finger and the net of each strip.
# gates maps an owner to its gate net. below and above list the track nets
# under and over the row, nearest first. Each strap {low high} joins a track
# below to a track above with metal2 at the row's left end, left of every
# other track. With shield 1 a B track runs beside every track above, from
# ring side to ring side, so that neighbouring gate tracks couple to B and
# not to each other. A shield given as groups of the tracks above runs each
# group's tracks side by side and a B track only around every group, for
# tracks that the circuit joins into one net. Returns a dict of tracks (net to y), strips, gates, owners,
# strip nets, the strip nets beside each finger, the ring's outer box and the
# bottom of the box it encloses (y1), and for a device in a well the
# substrate ring, all in nm.
proc lepus::draw_row {device w l islands gates below above dummies {straps {}} {shield 0}} {
    set all_owners {}
    set all_nets {}
    set fingers {}
    set strips {}
    set columns {}
    set centres {}
    set pads {}
    set x 0
    foreach island $islands {
        lassign $island owners nets
        set row [finger_row $device $x $w $l $owners $nets]
        lappend all_owners {*}$owners
        lappend all_nets {*}$nets
        foreach first [lrange $nets 0 end-1] second [lrange $nets 1 end] {
            lappend fingers [list $first $second]
        }
        lappend strips {*}[dict get $row strips]
        lappend columns {*}[dict get $row columns]
        lappend centres {*}[dict get $row gates]
        lappend pads {*}[dict get $row pads]
        set pad_y [dict get $row pad_y]
        if {![info exists left]} {
            set left [dict get $row left]
        }
        set right [dict get $row right]
        set x [expr {$right + [rule diff_space]}]
    }

    set space [rule diff_space]
    set margin [rule ring_margin]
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
    set pitch [expr {[rule via1] + [rule m2_space] + [rule track_space_extra]}]
    set reach [expr {$half + [rule via1_end]}]
    set tracks [dict create]
    set y [expr {-[rule poly_endcap] - [rule first_track_space] - $half}]
    foreach net $below {
        dict set tracks $net $y
        set y [expr {$y - $pitch}]
    }
    set y [expr {$pad_y + 2 * $pitch}]
    set shields {}
    if {$shield ne "0"} {
        set groups [expr {$shield eq "1" ? [lmap net $above {list $net}] : $shield}]
        if {[lsort [concat {*}$groups]] ne [lsort $above]} {
            error "lepus: shield groups $groups do not hold the tracks $above"
        }
        set shield_pitch [expr {[rule via1] + [rule shielded_track_space]}]
        lappend shields $y
        foreach group $groups {
            set y [expr {$y + $shield_pitch - $pitch}]
            foreach net $group {
                set y [expr {$y + $pitch}]
                dict set tracks $net $y
            }
            set y [expr {$y + $shield_pitch}]
            lappend shields $y
        }
    } else {
        foreach net $above {
            dict set tracks $net $y
            set y [expr {$y + $pitch}]
        }
    }
    set m1 [expr {[rule contact] / 2 + [rule m1_side]}]
    foreach x $strips net $all_nets column $columns {
        set y [dict get $tracks $net]
        rect metal1 [expr {$x - $m1}] [expr {$y - $reach}] [expr {$x + $m1}] [lindex $column 1]
        via1 $x $y
    }
    foreach x $centres owner $all_owners pad $pads {
        set y [dict get $tracks [dict get $gates $owner]]
        rect metal1 [expr {$x - $m1}] [lindex $pad 0] [expr {$x + $m1}] [expr {$y + $reach}]
        via1 $x $y
    }

    # every track of a side spans the whole row, so tracks of one kind have
    # one length; a strapped track runs on to the strap
    set strap_half [rule strap_half_width]
    set strap_x [expr {[lindex $strips 0] - $reach - [rule m2_space] - $strap_half}]
    set strapped [concat {*}$straps]
    foreach net $below {
        set y [dict get $tracks $net]
        set start [expr {$net in $strapped ? $strap_x - $strap_half : [lindex $strips 0] - $reach}]
        rect metal2 $start [expr {$y - $half}] [expr {[lindex $strips end] + $reach}] [expr {$y + $half}]
    }
    foreach net $above {
        set y [dict get $tracks $net]
        set start [expr {$net in $strapped ? $strap_x - $strap_half : [lindex $centres 0] - $reach}]
        rect metal2 $start [expr {$y - $half}] [expr {[lindex $centres end] + $reach}] [expr {$y + $half}]
    }
    foreach strap $straps {
        lassign $strap low high
        rect metal2 [expr {$strap_x - $strap_half}] [expr {[dict get $tracks $low] - $half}] \
            [expr {$strap_x + $strap_half}] [expr {[dict get $tracks $high] + $half}]
    }

    set y1 [expr {[dict get $tracks [lindex $below end]] - $reach - $margin}]
    set y2 [expr {[dict get $tracks [lindex $above end]] + $reach + $margin}]
    if {[llength $shields]} {
        set y2 [expr {[lindex $shields end] + $reach + $margin}]
    }
    set outer [ring [list $x1 $y1 $x2 $y2] [device_info $device tap] [device_info $device tapcontact]]

    # B tracks from ring side to ring side
    ring_tracks $x1 $x2 $shields
    set row [dict create tracks $tracks strips $strips gates $centres owners $all_owners \
        nets $all_nets fingers $fingers outer $outer y1 $y1]
    set well [device_info $device well]
    if {$well ne ""} {
        dict set row substrate [well_rings $well $outer]
    }
    return $row
}

# Labels each port on its track at the left end, strips' tracks at the first
# strip and gates' tracks at the first gate, B on the ring and SUB on the
# substrate ring of a device in a well.
proc lepus::row_pins {row ports} {
    set half [expr {[rule via1] / 2}]
    set index 1
    foreach net $ports {
        if {$net eq "B"} {
            ring_pin B [dict get $row outer] [dict get $row y1] $index
        } elseif {$net eq "SUB"} {
            ring_pin SUB {*}[dict get $row substrate] $index
        } else {
            set y [dict get $row tracks $net]
            set x [expr {$net in [dict get $row nets] ? [lindex [dict get $row strips] 0] : [lindex [dict get $row gates] 0]}]
            pin $net metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
        }
        incr index
    }
}

# One subcircuit line per drawn finger, each named by its owner and count,
# then the dummies on B. A finger's drain is the strip beside it that is not
# its source.
proc lepus::row_devices {row device w l gates sources dummies} {
    set model [device_info $device model]
    set devices {}
    foreach owner [dict get $row owners] pair [dict get $row fingers] {
        lassign $pair first second
        set source [dict get $sources $owner]
        set drain [expr {$first eq $source ? $second : $first}]
        lappend devices [list $owner[incr number($owner)] [list $drain [dict get $gates $owner] $source B] $model $w $l]
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend devices [list DUMMY$i {B B B B} $model $w $l]
    }
    return $devices
}
