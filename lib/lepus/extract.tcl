namespace eval lepus {
    # nm per lambda of each kit Magic draws for
    variable lambda {sky130A 10}

    # Magic's stored type names. A contact type stands for each layer it
    # joins, so a set names the layer and every contact that carries it.
    variable layer_sets [dict create \
        ptap {psubdiff psubdiffcont} \
        ntap {nsubdiff nsubdiffcont} \
        mvptap {mvpsubdiff mvpsubdiffcont} \
        mvntap {mvnsubdiff mvnsubdiffcont} \
        locali {locali viali psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont
            ndiffc pdiffc mvndiffc mvpdiffc polycont xpolycontact} \
        metal1 {metal1 viali via1} \
        mos {nmos pmos nmoslvt pmoslvt pmosmvt pmoshvt nnmos mvnmos mvpmos mvnnmos} \
        resistor {ppolyres} \
        capacitor {mimcap mimcapcontact} \
    ]
}

# Extract a cell from its .mag into folder and return the path of its .ext.
proc lepus::extract_cell {mag folder} {
    if {![file exists $mag]} {
        error "lepus: no layout $mag"
    }
    file mkdir $folder
    set cell [file rootname [file tail $mag]]

    # After Magic's full DRC has run on a cell, its res_high_po bodies
    # extract as no device at all, so a copy in memory is read anew from its
    # file. Deleting the copy instead crashed Magic in some test runs.
    if {$cell in [cellname list allcells]} {
        cellname filepath $cell [file dirname [file normalize $mag]]
        flush $cell
    }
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

# The lines of a file, or an error that names what is missing.
proc lepus::file_lines {path what} {
    if {![file exists $path]} {
        error "lepus: no $what $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Devices of a flat .ext file, as lepus::read_ext reads them.
proc lepus::ext_devices {path} {
    set ext [read_ext $path]
    if {[llength [dict get $ext uses]]} {
        error "lepus: $path has subcells, which this reader does not walk"
    }
    return [dict get $ext devices]
}

# One .ext file as a dict of devices, uses and ports. Each device is a dict
# of class (mos, resistor or capacitor), model, l and w (nm), the gate's
# lower-left corner x and y (nm), its drawn l and w (nm) and the terminal
# nets, substrate first. Sizes carry the offsets of the file's parameters
# lines, as ext2spice writes them; the drawn sizes do not. A model whose
# parameters line names no w (res_high_po_1p41 and its kin) takes the width
# of its two terminals, which is the drawn width of a straight body. Each use
# is a dict of cell, name and transform {a b c d e f}, offsets in nm. Ports
# come in their numbered order.
proc lepus::read_ext {path} {
    set lines [file_lines $path extraction]

    set unit ""
    set offsets [dict create]
    set devices {}
    set uses {}
    set ports {}
    foreach line $lines {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lscale]} {
            # lscale is in hundredths of a nanometre
            set unit [expr {$lscale / 100000.0}]
            continue
        }
        if {[regexp {^parameters\s+(\S+)(.*)$} $line -> model rest]} {
            set keys [dict create]
            foreach item [regexp -all -inline {\S+} $rest] {
                if {![regexp {^\w+=(\w+)([+-]\d+)?$} $item -> key offset]} {
                    error "lepus: unparsed parameters line in $path: $line"
                }
                dict set keys $key [expr {$offset eq "" ? 0 : $offset}]
            }
            dict set offsets $model $keys
            continue
        }
        if {[regexp {^use\s} $line]} {
            if {$unit eq ""} {
                error "lepus: $path has a use before its scale line"
            }
            if {![regexp {^use\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> cell name a b c d e f]
                    || [string first \[ $name] >= 0} {
                error "lepus: unparsed use line in $path: $line"
            }
            lappend uses [dict create cell $cell name $name \
                transform [list $a $b [expr {round($c * $unit)}] $d $e [expr {round($f * $unit)}]]]
            continue
        }
        if {[regexp {^port\s} $line]} {
            if {![regexp {^port\s+"([^"]*)"\s+(\d+)\s} $line -> name number]} {
                error "lepus: unparsed port line in $path: $line"
            }
            lappend ports [list $number $name]
            continue
        }
        if {![regexp {^device\s} $line]} continue
        if {$unit eq ""} {
            error "lepus: $path has a device before its scale line"
        }
        if {![regexp {^device\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> kind model x y rest]} {
            error "lepus: unparsed device line in $path: $line"
        }
        set classes {msubckt mos rsubckt resistor csubckt capacitor}
        if {![dict exists $classes $kind]} {
            error "lepus: device of unknown kind $kind in $path: $line"
        }
        set values [dict create]
        while {[regexp {^(\w+)=(\S+)\s+(.*)$} $rest -> key value rest]} {
            dict set values $key $value
        }
        set keys [expr {[dict exists $offsets $model] ? [dict get $offsets $model] : {}}]
        if {![dict exists $values w] && [dict size $keys] && ![dict exists $keys w]} {
            # terminals after the body; two ends on one net are written as
            # one terminal of twice the width and one of none
            set ends [lrange [regexp -all -inline {"([^"]*)"\s+(\d+)\s} "$rest "] 3 end]
            if {[llength $ends] == 6} {
                lassign $ends whole first one whole second two
                if {$one == $two} {
                    dict set values w $one
                } elseif {$first eq $second && min($one, $two) == 0 && max($one, $two) % 2 == 0} {
                    dict set values w [expr {max($one, $two) / 2}]
                }
            }
        }
        foreach key {l w} {
            if {![dict exists $values $key] || ![string is integer -strict [dict get $values $key]]} {
                error "lepus: device line in $path has no whole $key: $line"
            }
            set drawn($key) [expr {round([dict get $values $key] * $unit)}]
            if {[dict exists $keys $key]} {
                dict set values $key [expr {[dict get $values $key] + [dict get $keys $key]}]
            }
        }
        set nets [regexp -all -inline {"[^"]*"} $rest]
        set class [dict get $classes $kind]
        if {[llength $nets] != ($class eq "capacitor" ? 3 : 4)} {
            error "lepus: device line in $path has [llength $nets] terminals: $line"
        }
        lappend devices [dict create class $class model $model \
            drawn_l $drawn(l) drawn_w $drawn(w) \
            l [expr {round([dict get $values l] * $unit)}] \
            w [expr {round([dict get $values w] * $unit)}] \
            x [expr {round($x * $unit)}] y [expr {round($y * $unit)}] \
            nets [lmap net $nets {string trim $net \"}]]
    }
    if {$unit eq ""} {
        error "lepus: $path has no scale line"
    }
    set ports [lmap item [lsort -integer -index 0 $ports] {lindex $item 1}]
    return [dict create devices $devices uses $uses ports $ports]
}

# One .mag file as a dict of unit (nm), rects (type to a list of boxes in
# nm), properties, the names of the cells it uses and labels, each {text
# type box} with the box in nm.
proc lepus::read_mag {path} {
    variable lambda
    set lines [file_lines $path layout]

    set tech ""
    set scale 1.0
    set layer ""
    set rects [dict create]
    set properties [dict create]
    set uses {}
    set labels {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        set word [lindex [split $line] 0]
        switch -- $word {
            magic - timestamp - transform - box - port - array {}
            rlabel - flabel {
                set pattern [expr {$word eq "rlabel" ? {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$}
                    : {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$}}]
                if {![regexp $pattern $line -> type x1 y1 x2 y2 text]} {
                    error "lepus: unparsed line in $path: $line"
                }
                lappend labels [list $text $type [list $x1 $y1 $x2 $y2]]
            }
            tech {
                set tech [lindex $line 1]
                if {![dict exists $lambda $tech]} {
                    error "lepus: $path is drawn for $tech, which the layout reader does not know"
                }
            }
            magscale {
                if {![regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator] || !$denominator} {
                    error "lepus: unparsed line in $path: $line"
                }
                set scale [expr {double($numerator) / $denominator}]
            }
            rect {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "lepus: unparsed line in $path: $line"
                }
                if {$layer in {labels properties end}} {
                    error "lepus: rect outside a paint section in $path: $line"
                }
                if {$layer ne "checkpaint"} {
                    dict lappend rects $layer [list $x1 $y1 $x2 $y2]
                }
            }
            use {
                if {![regexp {^use (\S+)} $line -> cell]} {
                    error "lepus: unparsed line in $path: $line"
                }
                lappend uses $cell
            }
            string {
                if {$layer ne "properties" || ![regexp {^string (\S+) (.*)$} $line -> key value]} {
                    error "lepus: unparsed line in $path: $line"
                }
                dict set properties $key $value
            }
            default {
                error "lepus: unparsed line in $path: $line"
            }
        }
    }
    if {$tech eq ""} {
        error "lepus: $path names no technology"
    }
    set unit [expr {[dict get $lambda $tech] * $scale}]
    if {$unit != round($unit)} {
        error "lepus: $path has a unit of $unit nm, which is not whole"
    }
    set unit [expr {round($unit)}]
    dict for {layer boxes} $rects {
        dict set rects $layer [lmap box $boxes {lmap value $box {expr {$value * $unit}}}]
    }
    set labels [lmap label $labels {
        lassign $label text type box
        list $text $type [lmap value $box {expr {$value * $unit}}]
    }]
    return [dict create unit $unit rects $rects properties $properties uses $uses labels $labels]
}

# Boxes of the named types, each coordinate doubled so that centres stay whole.
proc lepus::layer_boxes {mag types} {
    set boxes {}
    foreach type $types {
        if {[dict exists $mag rects $type]} {
            foreach box [dict get $mag rects $type] {
                lappend boxes [lmap value $box {expr {2 * $value}}]
            }
        }
    }
    return $boxes
}

# Device lines of a subcircuit file written by the generators: a list of
# dicts of name, nets, model, w and l (nm). A line without w takes the width
# that a fixed-width model names (_1p41 is 1.41 um).
proc lepus::spice_devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {![regexp {^X} $line]} continue
        if {![regexp {^X(\S+)\s+(.*?)\s+(\S+)\s+(?:w=(\S+)\s+)?l=(\S+)\s*$} $line -> name nets model w l]} {
            error "lepus: unparsed device line in $path: $line"
        }
        if {$w eq ""} {
            if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
                error "lepus: unparsed device line in $path: $line"
            }
            set w $whole.$fraction
        }
        lappend devices [dict create name $name nets [regexp -all -inline {\S+} $nets] \
            model $model w [nm w $w] l [nm l $l]]
    }
    return $devices
}
