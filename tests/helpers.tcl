# read_text and the other readers the bench scripts share
source [file join $::root benches files.tcl]

# Magic in batch with the kit's startup file, as the Makefile runs it
proc magic_command {} {
    list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# A library procedure replaced by body for one script, then restored. The
# tests use it to plant a deliberate test bug in a generator for one build.
proc with_procedure {name arguments body script} {
    rename lepus::$name lepus::saved_$name
    proc lepus::$name $arguments $body
    set status [catch {uplevel 1 $script} result]
    rename lepus::$name {}
    rename lepus::saved_$name lepus::$name
    return -code $status $result
}

# The folder's path from the project root. signoff reads every path of a
# configuration from the root, so a folder outside it cannot hold a bench.
proc project_relative {folder} {
    set root [file normalize $::root]
    set path [file normalize $folder]
    if {[string first $root/ $path] != 0} {
        error "$folder lies outside the project root $root, where signoff cannot read it; set TEST_SCRATCH to a folder under the root"
    }
    return [string range $path [string length $root/] end]
}

# a generator's cell built into folder, or its refusal
proc try_build {folder generator args} {
    if {[catch {lepus::$generator -out $folder {*}$args} result]} {
        return "refused: $result"
    }
    return "built $result"
}

# full Magic DRC of a layout, or of the cell being edited
proc drc_errors {{layout ""}} {
    if {$layout ne ""} {
        load [file normalize $layout] -silent
    }
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    return [drc listall count total]
}

# devices of a built cell's extraction, written into folder/ext
proc extracted_devices {folder cell} {
    lepus::ext_devices [lepus::extract_cell $folder/mag/$cell.mag $folder/ext]
}

# A cell built into folder by the generator, its extraction against its
# subcircuit, each device list put in one form by the procedure form.
# Returns the device count, or both lists when they differ.
proc compare_with_extraction {folder form generator args} {
    set cell [lepus::$generator -out $folder {*}$args]
    set drawn [$form [extracted_devices $folder $cell]]
    set listed [$form [lindex [lepus::subcircuit_devices $folder/spice/$cell.spice] 0]]
    if {$drawn ne $listed} {
        return "layout: $drawn\nsubcircuit: $listed"
    }
    return [llength $drawn]
}

# forms of a device list for comparison, sorted
proc model_sizes {devices} {
    lsort [lmap device $devices {
        list [dict get $device model] [dict get $device w] [dict get $device l]
    }]
}

proc ends_and_sizes {devices} {
    lsort [lmap device $devices {
        list [lepus::device_ends $device] [dict get $device model] [dict get $device w] [dict get $device l]
    }]
}

# A MIM unit's terminals follow its substrate, which extraction names None.
proc units_with_nets {devices} {
    lsort [lmap device $devices {
        list [dict get $device model] [dict get $device w] [dict get $device l] [lrange [dict get $device nets] 1 end]
    }]
}

# the layout rule check on a cell built into folder, with its report in
# folder/report, and the report's failures
proc check_cell {folder cell} {
    lassign [lepus::check $cell -mag $folder/mag -spice $folder/spice -out $folder/report] passed
    return $passed
}

proc check_failures {folder cell} {
    regexp -all -inline -line {^fail: .*$} [read_text $folder/report/$cell.txt]
}

# the worst cell and figure of an op log from tests/cases, against the cells
# of a deck there; the op namespace holds benches/worst_mismatch.tcl
proc worst_in {deck log} {
    set cells [op::expected_cells [file join $::cases $deck]]
    lassign [op::worst $cells [op::currents [file join $::cases $log]]] cell value
    return [list $cell [format %.4f $value]]
}
