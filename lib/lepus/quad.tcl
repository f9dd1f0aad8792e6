# Diffusion islands of a quad, left to right, each {owners nets}: half of
# each device's fingers in ABCD and half in DCBA, strips starting on the source.
proc lepus::quad_islands {fingers} {
    set half [expr {$fingers / 2}]
    set islands {}
    foreach owner {A B C D D C B A} {
        set nets {}
        for {set k 0} {$k <= $half} {incr k} {
            lappend nets [expr {$k % 2 ? "D_$owner" : "S_$owner"}]
        }
        lappend islands [list [lrepeat $half $owner] $nets]
    }
    return $islands
}

# Four devices A to D with their own drain, gate and source. Each device is
# split in two halves placed ABCD DCBA, every half on its own diffusion, so
# that all four share one centroid and see alike diffusion ends. -shield 1
# puts a B track beside every gate track, for quads whose gates carry
# different phases. -tied 1 is for a circuit that joins G_A with G_C and
# G_B with G_D, as a mixer quad driven by two phases does: the gate tracks
# then run A beside C and B beside D, and with -shield 1 a B track stands
# only around each pair.
proc lepus::quad {args} {
    set o [options {device nfet_01v8_lvt w "" l "" fingers "" dummies 1 ring 1 shield 0 tied 0
        name "" kit sky130A out build} {device w l fingers dummies ring kit out} $args]
    lassign [mos_options $o quad] device w l fingers dummies ring
    if {$fingers % 2} {
        error "lepus: -fingers $fingers per device has no exact centroid in an ABCD DCBA quad; use an even count"
    }
    set shield [flag shield [dict get $o shield]]
    set tied [flag tied [dict get $o tied]]
    set after f$fingers
    if {$shield} {
        append after _shielded
    }
    if {$tied} {
        append after _tied
    }
    set cell [cell_name [dict get $o name] $dummies [list quad [device_info $device tag]] [list w $w l $l] $after]

    set islands [quad_islands $fingers]
    set gates {A G_A B G_B C G_C D G_D}
    set sources {A S_A B S_B C S_C D S_D}
    set ports [mos_ports $device {D_A D_B D_C D_D G_A G_B G_C G_D S_A S_B S_C S_D}]

    # every gate track spans the whole row and takes one via a finger, so
    # the four gates see alike wiring
    start_cell $cell
    set above [expr {$tied ? {G_A G_C G_B G_D} : {G_A G_B G_C G_D}}]
    set groups [expr {$tied && $shield ? {{G_A G_C} {G_B G_D}} : $shield}]
    set row [draw_row $device $w $l $islands $gates {S_A S_B S_C S_D D_A D_B D_C D_D} $above $dummies {} $groups]
    row_pins $row $ports
    set devices [row_devices $row $device $w $l $gates $sources $dummies]
    finish_cell $cell $o $ports $devices \
        [list ring $ring pattern cc dummies $dummies kind quad]
    return $cell
}
