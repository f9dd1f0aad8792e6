namespace eval lepus {
    # generators that draw a whole cell and record how they drew it
    variable generators {pair mirror quad device resarray caparray}
}

# The name of a generated cell: the name given, or the parts and size tags
# joined by underscores, sizes {w 2000 l 150} as w2_l0p15, with _d and the
# dummy count when that is not 1.
proc lepus::cell_name {given dummies parts sizes {after {}}} {
    set name $given
    if {$name eq ""} {
        foreach {letter value} $sizes {
            lappend parts $letter[size_tag $value]
        }
        set name [join [concat $parts $after] _]
        if {$dummies != 1} {
            append name _d$dummies
        }
    }
    validate_name $name
    return $name
}

# A new empty cell. A cell of the same name still in memory is renamed out
# of the way and kept, not deleted. Magic 8.3.629 can leave a deleted cell on
# its DRC pending list, and a later DRC check in the same session then reads
# the freed cell and crashes.
proc lepus::start_cell {name} {
    units internal
    snap internal
    set cells [cellname list allcells]
    if {$name in $cells} {
        set index 1
        while {"lepus_replaced_$index" in $cells} {
            incr index
        }
        cellname rename $name lepus_replaced_$index
        if {$name in [cellname list allcells]} {
            error "lepus: Magic did not rename the cell $name in memory out of the way"
        }
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

# Magic's save with a path renames the cell, so the folder is set first. The
# old file is removed so that a save that fails cannot leave it looking new.
proc lepus::save_cell {name folder} {
    file mkdir $folder
    set path [file join $folder $name.mag]
    file delete -force $path
    cellname filepath $name [file normalize $folder]
    select top cell
    save
    if {![file exists $path]} {
        error "lepus: Magic did not write $path"
    }
    return $path
}

# Records the cell's properties, and as lepus_parameters the generator (its
# kind) with every option but -name and -out, then writes its layout and its
# subcircuit under the folder of -out.
proc lepus::finish_cell {cell options ports devices properties} {
    set parameters [list [dict get $properties kind]]
    dict for {key value} $options {
        if {$key ni {name out}} {
            lappend parameters -$key $value
        }
    }
    dict set properties parameters $parameters
    foreach {key value} $properties {
        property lepus_$key $value
    }
    set out [dict get $options out]
    save_cell $cell $out/mag
    write_spice $out/spice/$cell.spice $cell $ports $devices
}

# Draws a generated cell again from its lepus_parameters property, under its
# own name, into the folder of -out. Returns the cell's name.
proc lepus::redraw {cell args} {
    variable generators
    set o [options {mag build/mag out build} {mag out} $args]
    set path [file join [dict get $o mag] $cell.mag]
    set properties [dict get [read_mag $path] properties]
    if {![dict exists $properties lepus_parameters]} {
        error "lepus: $path records no lepus_parameters, so no generator can draw $cell again"
    }
    set parameters [dict get $properties lepus_parameters]
    if {[catch {llength $parameters} count] || $count % 2 == 0} {
        error "lepus: $path records lepus_parameters \"$parameters\", which is not a generator and its options"
    }
    set generator [lindex $parameters 0]
    if {$generator ni $generators} {
        error "lepus: $path records the generator \"$generator\", which is not one of $generators"
    }
    return [$generator {*}[lrange $parameters 1 end] -name $cell -out [dict get $o out]]
}
