# Subcircuit of a generated cell. Each device is {name nets model w l} with
# sizes in nm; one line is written per drawn device, dummies included. An
# empty w is left out, for models of a fixed width.
proc lepus::write_spice {path cell ports devices} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* $cell, written by the lepus generator with its layout"
    puts $channel ".subckt $cell [join $ports]"
    foreach device $devices {
        lassign $device name nets model w l
        set sizes [expr {$w eq "" ? "l=[um $l]" : "w=[um $w] l=[um $l]"}]
        puts $channel "X$name [join $nets] $model $sizes"
    }
    puts $channel ".ends $cell"
    close $channel
}
