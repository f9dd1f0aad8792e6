# Extract a cell from its .mag into folder and return the path of its .ext.
proc lepus::extract_cell {mag folder} {
    if {![file exists $mag]} {
        error "lepus: no layout $mag"
    }
    file mkdir $folder
    set cell [file rootname [file tail $mag]]
    load [file normalize $mag] -silent
    select top cell
    extract path [file normalize $folder]
    extract no all
    extract all
    set ext [file join $folder $cell.ext]
    if {![file exists $ext]} {
        error "lepus: extraction of $cell wrote no $ext"
    }
    return $ext
}

# Devices of a flat .ext file, each a dict of model, l and w (nm), the gate's
# lower-left corner x and y (nm) and the terminal nets.
proc lepus::ext_devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set unit ""
    set devices {}
    foreach line $lines {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lscale]} {
            # lscale is in hundredths of a nanometre
            set unit [expr {$lscale / 100000.0}]
            continue
        }
        if {[regexp {^use\s} $line]} {
            error "lepus: $path has subcells, which this reader does not walk"
        }
        if {![regexp {^device\s} $line]} continue
        if {$unit eq ""} {
            error "lepus: $path has a device before its scale line"
        }
        if {![regexp {^device\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> kind model x y rest]} {
            error "lepus: unparsed device line in $path: $line"
        }
        set values [dict create]
        while {[regexp {^(\w+)=(\S+)\s+(.*)$} $rest -> key value rest]} {
            dict set values $key $value
        }
        foreach key {l w} {
            if {![dict exists $values $key] || ![string is integer -strict [dict get $values $key]]} {
                error "lepus: device line in $path has no whole $key: $line"
            }
        }
        set nets [regexp -all -inline {"[^"]*"} $rest]
        lappend devices [dict create model $model \
            l [expr {round([dict get $values l] * $unit)}] \
            w [expr {round([dict get $values w] * $unit)}] \
            x [expr {round($x * $unit)}] y [expr {round($y * $unit)}] \
            nets [lmap net $nets {string trim $net \"}]]
    }
    if {$unit eq ""} {
        error "lepus: $path has no scale line"
    }
    return $devices
}

# Device lines of a subcircuit file written by the generators: a list of
# dicts of name, nets, model, w and l (nm).
proc lepus::spice_devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {![regexp {^X} $line]} continue
        if {![regexp {^X(\S+)\s+(.*?)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$} $line -> name nets model w l]} {
            error "lepus: unparsed device line in $path: $line"
        }
        lappend devices [dict create name $name nets [regexp -all -inline {\S+} $nets] \
            model $model w [nm w $w] l [nm l $l]]
    }
    return $devices
}
