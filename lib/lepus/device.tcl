# One device of several fingers on one diffusion, with dummies and ring.
# With -diode 1 the gate track is joined to the drain track, and the cell has
# no gate port.
proc lepus::device {args} {
    set o [options {device nfet_01v8_lvt w "" l "" fingers "" dummies 1 ring 1 diode 0
        name "" kit sky130A out build} {device w l fingers dummies ring diode kit out} $args]
    lassign [mos_options $o device] device w l fingers dummies ring
    set diode [flag diode [dict get $o diode]]
    set cell [dict get $o name]
    if {$cell eq ""} {
        set cell device_[device_info $device tag]_w[size_tag $w]_l[size_tag $l]_f$fingers
        if {$diode} {
            append cell _diode
        }
        if {$dummies != 1} {
            append cell _d$dummies
        }
    }
    validate_name $cell

    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "D" : "S"}]
    }
    set straps [expr {$diode ? {{D G}} : {}}]
    set ports [mos_ports $device [expr {$diode ? {D S} : {D G S}}]]

    start_cell $cell
    set row [draw_row $device $w $l [list [list [lrepeat $fingers A] $nets]] {A G} {S D} {G} $dummies $straps]
    row_pins $row $ports
    set devices [row_devices $row $device $w $l [expr {$diode ? {A D} : {A G}}] {A S} $dummies]
    finish_cell $cell [dict get $o out] $ports $devices \
        [list ring $ring pattern single dummies $dummies kind device]
    return $cell
}
