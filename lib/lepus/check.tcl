namespace eval lepus {
    variable ring_words {tap "tap diffusion" locali "local interconnect" metal1 metal1}
}

# Whether a device is a dummy: every terminal on one net, or a MOS gate tied
# to a diffusion that is also the body. A MOS whose gate and diffusions share
# a net that is not the body is a dummy too, so that a dummy cut off from its
# ring is still counted as one.
proc lepus::is_dummy {device} {
    set nets [dict get $device nets]
    switch -- [dict get $device class] {
        mos {
            lassign $nets body gate first second
            if {$gate eq $first && $gate eq $second} {
                return 1
            }
            return [expr {$gate eq $body && ($first eq $body || $second eq $body)}]
        }
        resistor {
            return [expr {[lindex $nets 2] eq [lindex $nets 3]}]
        }
        capacitor {
            return [expr {[lindex $nets 1] eq [lindex $nets 2]}]
        }
    }
    error "lepus: device of unknown class [dict get $device class]"
}

# Terminal nets that place a device in a group: a MOS's gate and its two
# diffusions, a resistor's or capacitor's two ends.
proc lepus::device_ends {device} {
    set nets [dict get $device nets]
    switch -- [dict get $device class] {
        mos {return [list [lindex $nets 1] {*}[lsort [lrange $nets 2 3]]]}
        resistor {return [lsort [lrange $nets 2 3]]}
        capacitor {return [lsort [lrange $nets 1 2]]}
    }
    error "lepus: device of unknown class [dict get $device class]"
}

# Groups of the live devices of one cell, by kind and terminal nets. MOS
# devices group by gate and diffusions. Resistor and capacitor units group by
# the parallel set or series chain they form: units between the same two
# nets join, and so do two units that alone meet on a net that is not a port.
# Returns a dict from set key {class model w l} to a list of groups, each a
# dict of name and members (indices into devices).
proc lepus::device_groups {devices ports} {
    set touches [dict create]
    foreach device $devices {
        foreach net [lsort -unique [device_ends $device]] {
            dict incr touches $net
        }
    }

    set sets [dict create]
    set index -1
    foreach device $devices {
        incr index
        if {[is_dummy $device]} continue
        set key [list [dict get $device class] [dict get $device model] [dict get $device w] [dict get $device l]]
        dict lappend sets $key $index
    }

    set result [dict create]
    dict for {key members} $sets {
        array unset parent
        for {set k 0} {$k < [llength $members]} {incr k} {
            set parent($k) $k
        }
        set class [lindex $key 0]
        set ends [lmap member $members {device_ends [lindex $devices $member]}]
        for {set m 0} {$m < [llength $members]} {incr m} {
            for {set n [expr {$m + 1}]} {$n < [llength $members]} {incr n} {
                set first [lindex $ends $m]
                set second [lindex $ends $n]
                set joined [expr {$first eq $second}]
                if {!$joined && $class ne "mos"} {
                    foreach net $first {
                        if {$net in $second && $net ni $ports && [dict get $touches $net] == 2} {
                            set joined 1
                        }
                    }
                }
                if {$joined} {
                    union_sets parent $m $n
                }
            }
        }
        set groups [dict create]
        for {set k 0} {$k < [llength $members]} {incr k} {
            dict lappend groups [root_set parent $k] [lindex $members $k]
        }
        set list {}
        foreach group [dict values $groups] {
            set ends [device_ends [lindex $devices [lindex $group 0]]]
            if {$class eq "mos"} {
                set name "gate [lindex $ends 0] on [join [lrange $ends 1 end] {, }]"
            } else {
                set nets {}
                foreach member $group {
                    foreach net [device_ends [lindex $devices $member]] {
                        if {$net in $ports || [dict get $touches $net] != 2} {
                            lappend nets $net
                        }
                    }
                }
                set order [lmap net [lsort -unique $nets] {list [lsearch -exact $ports $net] $net}]
                set name [join [lmap item [lsort -integer -index 0 $order] {lindex $item 1}] " to "]
            }
            lappend list [dict create name $name members $group]
        }
        dict set result $key [lsort -index 1 $list]
    }
    return $result
}

# The pair of groups whose centroids lie furthest apart along one axis. Each
# group is {sum count}, the sum of its members' doubled nm coordinates.
# Returns {first second numerator denominator}: the offset in doubled nm is
# numerator / denominator, compared by cross-multiplying.
proc lepus::worst_offset {groups} {
    set worst {}
    for {set m 0} {$m < [llength $groups]} {incr m} {
        for {set n [expr {$m + 1}]} {$n < [llength $groups]} {incr n} {
            lassign [lindex $groups $m] sum_m count_m
            lassign [lindex $groups $n] sum_n count_n
            if {$count_m < 1 || $count_n < 1} {
                error "lepus: a group has no device"
            }
            set numerator [expr {abs($sum_m * $count_n - $sum_n * $count_m)}]
            set denominator [expr {$count_m * $count_n}]
            if {![llength $worst] || $numerator * [lindex $worst 3] > [lindex $worst 2] * $denominator} {
                set worst [list $m $n $numerator $denominator]
            }
        }
    }
    return $worst
}

# Whether numerator / denominator (doubled nm) lies within a bound in doubled nm.
proc lepus::offset_within {numerator denominator bound} {
    return [expr {$numerator <= $bound * $denominator}]
}

proc lepus::um_text {doubled} {
    return [format %.4f [expr {$doubled / 2000.0}]]
}

# Devices of a cell's own .ext with their gate centres and extents in the
# cell's frame, in doubled nm. The centre comes from the .ext corner, the
# drawn W and L, and the orientation of the gate region in the layout.
proc lepus::placed_devices {ext mag path} {
    variable layer_sets
    set regions [dict create]
    set placed {}
    foreach device [dict get $ext devices] {
        set class [dict get $device class]
        if {![dict exists $regions $class]} {
            dict set regions $class [lmap shape [connected_shapes [layer_boxes $mag [dict get $layer_sets $class]]] {shape_bounds $shape}]
        }
        set x [expr {2 * [dict get $device x]}]
        set y [expr {2 * [dict get $device y]}]
        set found {}
        foreach bounds [dict get $regions $class] {
            if {[box_holds_point $bounds [expr {$x + 1}] [expr {$y + 1}]]} {
                set found $bounds
                break
            }
        }
        if {![llength $found]} {
            error "lepus: no $class region at the device corner ([um_text $x], [um_text $y]) um in $path"
        }
        lassign $found x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set w [expr {2 * [dict get $device drawn_w]}]
        set l [expr {2 * [dict get $device drawn_l]}]
        if {$x1 != $x || $y1 != $y} {
            error "lepus: the $class region at ([um_text $x], [um_text $y]) um in $path starts at ([um_text $x1], [um_text $y1]) um"
        }
        if {$class ne "capacitor" && $width == $l && $height == $w} {
            set size [list $l $w]
        } elseif {$width == $w && $height == $l} {
            set size [list $w $l]
        } else {
            error "lepus: the $class region at ([um_text $x], [um_text $y]) um in $path is [um_text $width] by [um_text $height] um, not W [um_text $w] and L [um_text $l] um"
        }
        dict set device centre [list [expr {$x + [lindex $size 0] / 2}] [expr {$y + [lindex $size 1] / 2}]]
        dict set device box [list $x $y [expr {$x + [lindex $size 0]}] [expr {$y + [lindex $size 1]}]]
        lappend placed $device
    }
    return $placed
}

# Every cell under top, read once: a dict of cell to {ext mag devices}.
# Instances are a list of dicts of cell, path and transform to top's frame.
# Cells already in the dict given are not read again.
proc lepus::read_hierarchy {top folders {cells {}}} {
    set instances {}
    set stack [list [list $top $top {1 0 0 0 1 0}]]
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item cell path transform
        if {[llength $instances] > 10000} {
            error "lepus: the hierarchy under $top holds more than 10000 instances"
        }
        if {![dict exists $cells $cell]} {
            set ext [read_ext [file join [dict get $folders ext] $cell.ext]]
            set mag [read_mag [file join [dict get $folders mag] $cell.mag]]
            dict set cells $cell [dict create ext $ext mag $mag \
                devices [placed_devices $ext $mag [file join [dict get $folders mag] $cell.mag]]]
        }
        lappend instances [dict create cell $cell path $path transform $transform]
        foreach use [dict get $cells $cell ext uses] {
            set inner [dict get $use transform]
            lset inner 2 [expr {2 * [lindex $inner 2]}]
            lset inner 5 [expr {2 * [lindex $inner 5]}]
            lappend stack [list [dict get $use cell] $path/[dict get $use name] [compose_transforms $transform $inner]]
        }
    }
    return [list $cells $instances]
}

# Rows of a cell's devices: devices whose extents across the row overlap.
# axis 1 makes rows along x, axis 0 columns along y. Returns lists of
# device indices, each sorted along its row.
proc lepus::device_rows {devices axis} {
    set across [expr {$axis ? 1 : 0}]
    set along [expr {$axis ? 0 : 1}]
    set order {}
    set index -1
    foreach device $devices {
        incr index
        set box [dict get $device box]
        lappend order [list $index [lindex $box $across] [lindex $box [expr {$across + 2}]]]
    }
    set rows {}
    set high ""
    foreach item [lsort -integer -index 1 $order] {
        lassign $item index low top
        if {$high ne "" && $low < $high} {
            lset rows end [concat [lindex $rows end] $index]
            set high [expr {max($high, $top)}]
        } else {
            lappend rows [list $index]
            set high $top
        }
    }
    return [lmap row $rows {
        lmap item [lsort -integer -index 1 [lmap index $row {
            list $index [lindex [dict get [lindex $devices $index] centre] $along]
        }]] {lindex $item 0}
    }]
}

# Problems of one cell instance's dummies: each end of every row that holds a
# live device must have the recorded count of dummies. Columns are checked
# the same way when the devices form more than one row.
proc lepus::dummy_problems {devices recorded lines} {
    upvar $lines report
    set problems {}
    set rows [device_rows $devices 1]
    set axes [list 1 $rows]
    if {[llength $rows] > 1} {
        lappend axes 0 [device_rows $devices 0]
    }
    foreach {axis lists} $axes {
        set noun [expr {$axis ? "row" : "column"}]
        set ends [expr {$axis ? {left right} : {bottom top}}]
        foreach list $lists {
            set flags [lmap index $list {is_dummy [lindex $devices $index]}]
            if {0 ni $flags} continue
            set first [lsearch $flags 0]
            set last [expr {[llength $flags] - 1 - [lsearch [lreverse $flags] 0]}]
            set counts [list $first [expr {[llength $flags] - 1 - $last}]]
            set centre [dict get [lindex $devices [lindex $list 0]] centre]
            set at [expr {$axis ? "y [um_text [lindex $centre 1]]" : "x [um_text [lindex $centre 0]]"}]
            lappend report "dummies: $noun at $at um has [lindex $counts 0] at its [lindex $ends 0] end and [lindex $counts 1] at its [lindex $ends 1] end, $recorded recorded"
            foreach count $counts end $ends {
                if {$count < $recorded} {
                    lappend problems "the $noun at $at um has $count dummies at its $end end, the cell records $recorded"
                }
            }
        }
    }
    return $problems
}

# Problems of a closed ring in a cell's own layout around the given device
# centres (doubled nm, the cell's frame). For each kind of tap in the cell,
# the tap shape furthest out, the local interconnect on its contacts and the
# metal1 on their mcons must each close around every centre.
proc lepus::ring_problems {mag centres lines} {
    variable layer_sets
    variable ring_words
    upvar $lines report
    set problems {}
    set taps 0
    foreach kind {ptap ntap mvptap mvntap} {
        set tap_shapes [connected_shapes [layer_boxes $mag [dict get $layer_sets $kind]]]
        if {![llength $tap_shapes]} continue
        incr taps
        set outer [lindex [lsort -integer -index 0 [lmap shape $tap_shapes {list [lindex [shape_bounds $shape] 0] $shape}]] 0 1]
        set chosen [dict create tap $outer]
        set mark [first_inside [layer_boxes $mag [lrange [dict get $layer_sets $kind] 1 end]] $outer]
        dict set chosen locali [shape_at [connected_shapes [layer_boxes $mag [dict get $layer_sets locali]]] $mark]

        # metal1 is found by an mcon that stands over the tap
        set mark [first_inside [layer_boxes $mag viali] $outer]
        dict set chosen metal1 [shape_at [connected_shapes [layer_boxes $mag [dict get $layer_sets metal1]]] $mark]
        dict for {layer shape} $chosen {
            set words "the ring's [dict get $ring_words $layer] ($kind)"
            if {![llength $shape]} {
                lappend problems "$words is missing"
                lappend report "ring: $words is missing"
                continue
            }
            set open {}
            set region [free_region $shape]
            foreach centre $centres {
                if {![region_encloses $region {*}$centre]} {
                    set open $centre
                    break
                }
            }
            if {[llength $open]} {
                lappend problems "$words is open around the device at ([um_text [lindex $open 0]], [um_text [lindex $open 1]]) um"
                lappend report "ring: $words is open"
            } else {
                lappend report "ring: $words closes around all [llength $centres] devices"
            }
        }
    }
    if {!$taps} {
        lappend problems "the cell records a ring but has no tap"
    }
    return $problems
}

# The subcircuit's devices in the classes of the extraction, and its ports.
proc lepus::subcircuit_devices {path} {
    if {![file exists $path]} {
        error "lepus: no subcircuit $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "lepus: $path has no .subckt line"
    }
    set devices {}
    foreach device [spice_devices $path] {
        set model [dict get $device model]
        set nets [dict get $device nets]
        if {[string match *fet* $model]} {
            if {[llength $nets] != 4} {
                error "lepus: $path gives [dict get $device name] [llength $nets] terminals"
            }
            lassign $nets drain gate source body
            dict set device class mos
            dict set device nets [list $body $gate $drain $source]
        } elseif {[string match *res_high_po* $model]} {
            if {[llength $nets] != 3} {
                error "lepus: $path gives [dict get $device name] [llength $nets] terminals"
            }
            dict set device class resistor
            dict set device nets [list [lindex $nets 2] body {*}[lrange $nets 0 1]]
        } elseif {[string match *cap_mim* $model]} {
            if {[llength $nets] != 2} {
                error "lepus: $path gives [dict get $device name] [llength $nets] terminals"
            }
            dict set device class capacitor
            dict set device nets [list none {*}$nets]
        } else {
            error "lepus: $path holds a model of no known class: $model"
        }
        lappend devices $device
    }
    return [list $devices [regexp -all -inline {\S+} $ports]]
}

# model, w and l of each resistor and capacitor unit, sorted
proc lepus::unit_sizes {devices} {
    set sizes {}
    foreach device $devices {
        if {[dict get $device class] ne "mos"} {
            lappend sizes [list [dict get $device model] [dict get $device w] [dict get $device l]]
        }
    }
    return [lsort $sizes]
}

# The worst offsets of two dicts from a label such as "id along" to
# {offset where rank}, label by label; the greater rank wins, the first on a tie.
proc lepus::keep_worst {worst found} {
    dict for {label item} $found {
        if {![dict exists $worst $label] || [lindex $item 2] > [lindex [dict get $worst $label] 2]} {
            dict set worst $label $item
        }
    }
    return $worst
}

# Checks one cell instance's own devices: centroids of each matched set,
# dummies, and unit sizes against the subcircuit. Returns its problems and
# appends report lines; worst collects the greatest offset of each pattern.
proc lepus::instance_problems {cell data instance folders lines worstvar} {
    upvar $lines report
    upvar $worstvar worst
    set devices [dict get $data devices]
    set properties [dict get $data mag properties]
    set path [dict get $instance path]
    set transform [dict get $instance transform]
    set problems {}
    if {![llength $devices]} {
        return {}
    }
    foreach key {pattern dummies} {
        if {![dict exists $properties lepus_$key]} {
            return [list "$path has devices but no lepus_$key property"]
        }
    }
    set pattern [dict get $properties lepus_pattern]
    set recorded [dict get $properties lepus_dummies]
    if {$pattern ni {cc id single}} {
        return [list "$path records pattern \"$pattern\", which is not cc, id or single"]
    }
    if {![string is integer -strict $recorded] || $recorded < 0} {
        return [list "$path records dummies \"$recorded\", which is not a count"]
    }
    lappend report "instance $path of $cell, pattern $pattern, $recorded dummies at each row end"

    # rows run along x in the cell's own frame
    set along [expr {[lindex $transform 0] != 0 ? 0 : 1}]
    set across [expr {1 - $along}]
    set names {x y}

    set groups [device_groups $devices [dict get $data ext ports]]
    lassign [subcircuit_devices [file join [dict get $folders spice] $cell.spice]] listed ports
    set expected [device_groups $listed $ports]
    dict for {key sets} $expected {
        if {![dict exists $groups $key]} {
            lassign $key class model w l
            lappend problems "the subcircuit has [llength $sets] groups of $model w [um $w] l [um $l], the extraction none"
        }
    }
    dict for {key sets} $groups {
        lassign $key class model w l
        set sizes [lsort -integer [lmap group $sets {llength [dict get $group members]}]]
        set wanted [expr {[dict exists $expected $key] ? [lsort -integer [lmap group [dict get $expected $key] {llength [dict get $group members]}]] : {}}]
        lappend report "set $model w [um $w] l [um $l]: [llength $sets] groups of [join $sizes ,] devices"
        if {$sizes ne $wanted} {
            lappend problems "$model w [um $w] l [um $l] forms groups of [join $sizes ,] devices, the subcircuit [expr {[llength $wanted] ? [join $wanted ,] : {none}}]"
        }
        set sums {}
        foreach group $sets {
            set sum {0 0}
            foreach member [dict get $group members] {
                set point [transform_point $transform {*}[dict get [lindex $devices $member] centre]]
                set sum [list [expr {[lindex $sum 0] + [lindex $point 0]}] [expr {[lindex $sum 1] + [lindex $point 1]}]]
            }
            set count [llength [dict get $group members]]
            lappend sums [list $sum $count]
            lappend report "  group [dict get $group name]: $count devices, centroid x [format %.4f [expr {[lindex $sum 0] / 2000.0 / $count}]] y [format %.4f [expr {[lindex $sum 1] / 2000.0 / $count}]] um"
        }
        if {[llength $sets] < 2} {
            lappend report "  one group, no centroid to compare"
            continue
        }
        if {$pattern eq "single"} {
            lappend problems "$path records one device but holds [llength $sets] groups of $model w [um $w] l [um $l]"
            continue
        }

        # the finger pitch is the least step between live centres along the row
        set bound(across) 10
        if {$pattern eq "cc"} {
            set bound(along) 10
        } else {
            set positions {}
            foreach group $sets {
                foreach member [dict get $group members] {
                    lappend positions [lindex [transform_point $transform {*}[dict get [lindex $devices $member] centre]] $along]
                }
            }
            set positions [lsort -integer -unique $positions]
            set pitch ""
            for {set k 1} {$k < [llength $positions]} {incr k} {
                set step [expr {[lindex $positions $k] - [lindex $positions $k-1]}]
                if {$pitch eq "" || $step < $pitch} {
                    set pitch $step
                }
            }
            if {$pitch eq ""} {
                lappend problems "$model w [um $w] l [um $l] has no finger pitch: every device sits at one place along the row"
                continue
            }
            set bound(along) [expr {2 * $pitch + 10}]
            lappend report "  finger pitch [um_text $pitch] um"
        }
        foreach direction {along across} {
            set axis [set $direction]
            lassign [worst_offset [lmap item $sums {list [lindex $item 0 $axis] [lindex $item 1]}]] m n numerator denominator
            set first [dict get [lindex $sets $m] name]
            set second [dict get [lindex $sets $n] name]
            set offset [expr {double($numerator) / $denominator}]
            set verdict [expr {[offset_within $numerator $denominator $bound($direction)] ? "within" : "past"}]
            lappend report "  offset $direction the row ([lindex $names $axis]): [um_text $offset] um between $first and $second, $verdict [um_text $bound($direction)] um"
            if {$verdict eq "past"} {
                lappend problems "the centroids of $first and $second lie [um_text $offset] um apart $direction the row, past [um_text $bound($direction)] um ($pattern, $model)"
            }

            # an interdigitated row's offset along it is ranked in finger pitches
            set label "$pattern $direction"
            set rank $offset
            set where "$path $first/$second"
            if {$pattern eq "id" && $direction eq "along"} {
                set rank [expr {double($offset) / $pitch}]
                set where "[format %.2f $rank] finger pitches, $where"
            }
            set worst [keep_worst $worst [dict create $label [list $offset $where $rank]]]
        }
    }

    # unit sizes against the subcircuit, dummies included (review R4)
    set drawn [unit_sizes $devices]
    set wanted [unit_sizes $listed]
    if {[llength $drawn] || [llength $wanted]} {
        if {$drawn ne $wanted} {
            foreach item [lsort -unique [concat $drawn $wanted]] {
                set have [llength [lsearch -all -exact $drawn $item]]
                set want [llength [lsearch -all -exact $wanted $item]]
                if {$have != $want} {
                    lassign $item model w l
                    lappend problems "$have units of $model w [um $w] l [um $l] are drawn, the subcircuit lists $want"
                }
            }
        } else {
            lappend report "units: [llength $drawn] drawn units match the subcircuit in W and L"
        }
    }

    set problems [concat $problems [dummy_problems $devices $recorded report]]
    return $problems
}

# Checks a cell already extracted into folders ext, mag and spice: the
# centroids, dummies and units of every instance that has devices, and the
# ring of every cell whose ring property is 1. Returns {problems lines worst}.
proc lepus::check_extracted {top folders} {
    lassign [read_hierarchy $top $folders] cells instances
    set lines {}
    set problems {}
    set worst [dict create]
    set total 0
    dict for {cell data} $cells {
        incr total [llength [dict get $data devices]]
    }
    if {!$total} {
        lappend problems "the extraction of $top holds no device"
    }
    foreach instance $instances {
        set cell [dict get $instance cell]
        set problems [concat $problems [instance_problems $cell [dict get $cells $cell] $instance $folders lines worst]]
    }

    dict for {cell data} $cells {
        set properties [dict get $data mag properties]
        if {![dict exists $properties lepus_ring]} {
            lappend problems "$cell has no lepus_ring property"
            continue
        }
        set ring [dict get $properties lepus_ring]
        if {$ring ni {0 1}} {
            lappend problems "$cell records ring \"$ring\", which is neither 0 nor 1"
            continue
        }
        if {!$ring} {
            lappend lines "ring: $cell records none"
            continue
        }

        # every device under the cell, in its own frame
        set centres {}
        foreach instance [lindex [read_hierarchy $cell $folders $cells] 1] {
            foreach device [dict get $cells [dict get $instance cell] devices] {
                lappend centres [transform_point [dict get $instance transform] {*}[dict get $device centre]]
            }
        }
        if {![llength $centres]} {
            lappend problems "$cell records a ring around no device"
            continue
        }
        lappend lines "ring of $cell:"
        set problems [concat $problems [ring_problems [dict get $data mag] $centres lines]]
    }
    return [list $problems $lines $worst]
}

# Public check: extracts a finished cell from its layout in the mag folder and
# writes the report to out/CELL.txt. Returns {passed worst}.
proc lepus::check {cell args} {
    set o [options {mag build/mag spice build/spice out build/check} {mag spice out} $args]
    set out [dict get $o out]
    file mkdir $out
    set report [file join $out $cell.txt]
    file delete -force $report
    set folders [dict create mag [dict get $o mag] spice [dict get $o spice] ext [file join $out ext $cell]]
    file delete -force [dict get $folders ext]
    if {[catch {
        extract_cell [file join [dict get $o mag] $cell.mag] [dict get $folders ext]
        check_extracted $cell $folders
    } result]} {
        set result [list [list "the check could not run: $result"] {} {}]
    }
    lassign $result problems lines worst
    set channel [open $report w]
    puts $channel "cell $cell"
    foreach line $lines {
        puts $channel $line
    }
    foreach problem $problems {
        puts $channel "fail: $problem"
    }
    puts $channel [expr {[llength $problems] ? "result: failed" : "result: passed"}]
    close $channel
    return [list [expr {![llength $problems]}] $worst $problems]
}
