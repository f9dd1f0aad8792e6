# One device of several fingers on one diffusion, with dummies and ring.
# With -diode 1 the gate track is joined to the drain track, and the cell has
# no gate port.
proc lepus::device {args} {
    set o [options {device nfet_01v8_lvt w "" l "" fingers "" dummies 1 ring 1 diode 0
        name "" kit sky130A out build} {device w l fingers dummies ring diode kit out} $args]
    lassign [mos_options $o device] device w l fingers dummies ring
    set diode [flag diode [dict get $o diode]]
    set after [expr {$diode ? [list f$fingers diode] : [list f$fingers]}]
    set cell [cell_name [dict get $o name] $dummies [list device [device_info $device tag]] [list w $w l $l] $after]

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
    finish_cell $cell $o $ports $devices \
        [list ring $ring pattern single dummies $dummies kind device]
    return $cell
}
