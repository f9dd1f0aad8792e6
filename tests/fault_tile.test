package require tcltest
namespace import -force tcltest::*

source [file join $::root tests helpers.tcl]

set fault_folder [file join $::scratch fault_tile]
set fault_copy [file join $fault_folder project]
set fault_params [read_params [file join $::root lib params.tcl]]
set fault_growth [expr {round(1000 * ([dict get $fault_params fault_resistor_unit_l] - [dict get $fault_params stage4_resistor_unit_l]))}]

# A slow step run once for all the tests that read it. Its error is kept,
# so that each of those tests fails with it rather than running it again.
proc fault_once {name script} {
    if {![info exists ::fault_steps($name)]} {
        set status [catch {uplevel 1 $script} result]
        set ::fault_steps($name) [list $status $result]
    }
    lassign $::fault_steps($name) status result
    if {$status} {
        return -code error $result
    }
    return $result
}

# The project's files without .git, build and the test scratch folder, so
# that a copy of the source that is no git checkout runs these tests too.
proc copy_source {from to} {
    set scratch [file normalize $::scratch]
    file mkdir $to
    foreach path [glob -nocomplain -directory $from * .*] {
        set name [file tail $path]
        set whole [file normalize $path]
        if {$name in {. .. .git build} || $whole eq $scratch} continue
        if {[string first $whole/ $scratch/] == 0} {
            copy_source $path [file join $to $name]
        } else {
            file copy $path [file join $to $name]
        }
    }
}

# the project with the resistor fault, built from primitives to tile
proc fault_build {} {
    fault_once build {
        file delete -force $::fault_copy
        copy_source $::root $::fault_copy
        exec patch -p1 -d $::fault_copy -i [file join $::fault_copy tests faults polyphase_resistor.patch]
        set log [file join $::fault_folder make.log]
        if {[catch {exec make -C $::fault_copy primitives roles tile >& $log} problem]} {
            error "make primitives roles tile failed in $::fault_copy ($problem), see $log"
        }
        set ::fault_copy
    }
}

# One signoff run of DRC and LVS in the built copy, as {exit_code output}. Only
# an exit of 0 or 1 is signoff's own verdict.
proc fault_signoff {} {
    fault_once signoff {
        fault_build
        set log [file join $::fault_folder signoff.log]
        set here [pwd]
        cd $::fault_copy
        try {
            set status [catch {exec signoff run signoff/lo_tile.toml --only drc,lvs -v > $log 2>@1} problem options]
        } finally {
            cd $here
        }
        set exit_code 0
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] ni {0 1}} {
                error "signoff did not finish ($problem), see $log"
            }
            set exit_code [lindex $code 2]
        }
        list $exit_code [read_text $log]
    }
}

# A layout's bounding box in nm, over every painted rect.
proc fault_extent {path} {
    set boxes {}
    dict for {type rects} [dict get [lepus::read_mag $path] rects] {
        lappend boxes {*}$rects
    }
    if {![llength $boxes]} {
        error "$path has no paint"
    }
    list [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]] \
        [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
}

proc fault_height {box} {
    expr {[lindex $box 3] - [lindex $box 1]}
}

# The box in nm that a layout's one use of cell records for it, which
# Magic writes from the cell as it was read when the layout was saved.
proc fault_instance_box {path cell} {
    set unit [dict get [lepus::read_mag $path] unit]
    set boxes {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[string match "use *" $line]} {
            set inside [expr {[lindex $line 1] eq $cell}]
        } elseif {$inside && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend boxes [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
            set inside 0
        }
    }
    if {[llength $boxes] != 1} {
        error "$path has [llength $boxes] boxed uses of $cell, not one"
    }
    lindex $boxes 0
}

# The items of one check that signoff printed with -v for a cell, each as
# "status name". A check without its line, or without an item of the cell,
# fails.
proc fault_items {output check cell} {
    set found 0
    set inside 0
    set items {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(\S+)} $line -> status name]} {
            set inside [expr {$name eq $check && $status in {PASS FAIL ERROR OPEN}}]
            incr found $inside
        } elseif {$inside && [regexp {^\s+(\w+) ([^:\s]+): } $line -> status name]} {
            if {$name eq $cell || [string match $cell/* $name]} {
                lappend items "$status $name"
            }
        }
    }
    if {$found != 1} {
        error "signoff printed $found lines for $check:\n$output"
    }
    if {![llength $items]} {
        error "signoff printed no $check item of $cell:\n$output"
    }
    return $items
}

test fault_tile-size-1 {the patched pp_stage4_res is taller than the main build's by the fault's extra length} -body {
    set main [file join $::root build mag pp_stage4_res.mag]
    if {![file exists $main]} {
        error "no $main; build the tile first with make primitives roles tile"
    }
    set copy [fault_build]
    expr {[fault_height [fault_extent $copy/build/mag/pp_stage4_res.mag]] - [fault_height [fault_extent $main]]}
} -result $fault_growth

test fault_tile-instance-1 {lo_path was rebuilt around the patched cell, whose instance grew as much} -body {
    set copy [fault_build]
    set box [fault_instance_box $copy/build/mag/lo_path.mag pp_stage4_res]
    set cell [fault_extent $copy/build/mag/pp_stage4_res.mag]
    if {$box ne $cell} {
        error "lo_path's use of pp_stage4_res has the box $box nm, but the cell as built spans $cell nm"
    }
    expr {[fault_height $box] - [fault_height [fault_instance_box [file join $::root build mag lo_path.mag] pp_stage4_res]]}
} -result $fault_growth

test fault_tile-signoff-1 {the signoff run ends with a verdict and prints drc and lvs} -body {
    lassign [fault_signoff] code output
    if {![regexp -line {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL) } $output -> verdict]} {
        error "signoff gave no verdict:\n$output"
    }
    if {$code != ($verdict eq "FAIL")} {
        error "signoff exited with $code on $verdict"
    }
    set checks {}
    foreach {line name} [regexp -all -inline -line {^(?:PASS|FAIL|ERROR|OPEN|N/A)\s+(\S+)} $output] {
        lappend checks $name
    }
    lsort $checks
} -result {drc lvs}

test fault_tile-lvs-1 {lo_path with the patched cell passes LVS, so the fault is no open} -body {
    lassign [fault_signoff] code output
    fault_items $output lvs lo_path
} -result {{pass lo_path}}

test fault_tile-drc-1 {lo_path with the patched cell passes DRC} -body {
    lassign [fault_signoff] code output
    fault_items $output drc lo_path
} -result {{pass lo_path}}
