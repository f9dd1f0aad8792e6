proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The figures of one line of signoff sim, "name=value, ... and N more",
# as {dict more}. A field that is no name=value fails with where, or with
# unparsed_where when given, and a value that is no finite number fails
# with the figure's name after prefix and where.
proc shown_figures {rest where {prefix ""} {unparsed_where ""}} {
    if {$unparsed_where eq ""} {
        set unparsed_where $where
    }
    set more 0
    regexp {^(.*) and (\d+) more$} $rest -> rest more
    set shown [dict create]
    foreach field [split $rest ,] {
        set field [string trim $field]
        if {![regexp {^(\w+)=(\S+)$} $field -> name value]} {
            error "unparsed figure \"$field\" $unparsed_where"
        }
        if {![finite_number $value]} {
            error "garbled value \"$value\" of $prefix$name $where"
        }
        dict set shown $name $value
    }
    list $shown $more
}

proc finite_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

# The dict of a parameter file such as lib/params.tcl, read in an
# interpreter of its own, so that it neither sees nor changes the caller's
# lepus::params.
proc read_params {path} {
    set text [read_text $path]
    set child [interp create -safe]
    set status [catch {
        $child eval $text
        $child eval {set ::lepus::params}
    } params]
    interp delete $child
    if {$status} {
        error "$path gives no lepus::params: $params"
    }
    return $params
}

# cell names of a configuration's [library] list
proc config_cells {path} {
    set text [read_text $path]
    if {![regexp {\n\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no \[library\] cells list in $path"
    }
    set cells [regexp -all -inline {"[^"]*"} $list]
    set cells [lmap cell $cells {string trim $cell \"}]
    if {![llength $cells]} {
        error "the cells list in $path is empty"
    }
    return $cells
}

# "name = value" lines of a post script's log, each name after prefix in
# the messages
proc log_figures {text {prefix ""}} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![finite_number $value]} {
            error "garbled value \"$value\" of $prefix$name"
        }
        if {[dict exists $figures $name]} {
            error "$prefix$name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The figures of a post script's log, checked against those signoff printed
# for the run (shown, and a count of more) and for the names wanted. A
# printed value may differ from the logged one by 1e-4 of it plus slack,
# because signoff rounds to five digits.
proc checked_figures {shown more logged names {prefix ""} {slack 1e-12}} {
    if {[dict size $logged] != [dict size $shown] + $more} {
        error "the log holds [dict size $logged] figures, signoff printed [expr {[dict size $shown] + $more}]"
    }
    dict for {name value} $shown {
        if {![dict exists $logged $name]} {
            error "$prefix$name is printed by signoff but not in the log"
        }
        set logged_value [dict get $logged $name]
        if {abs($logged_value - $value) > 1e-4 * abs($logged_value) + $slack} {
            error "$prefix$name is $value in signoff's line but $logged_value in the log"
        }
    }
    foreach name $names {
        if {![dict exists $logged $name]} {
            error "no figure $prefix$name"
        }
    }
    return $logged
}

# A study configuration of the LO tile: the role cells of the library with
# their subcircuits from library_schematic, extracted with the parasitics
# given, lo_path, lo_bias and lo_tile from cell_folder without a layout,
# and one bench given as its key and value pairs.
proc tile_study_config {cells library_schematic cell_folder bench {parasitics c}} {
    set names [lmap cell $cells {string cat \" $cell \"}]
    set lines [list "include = \"signoff/lo_tile.limits.toml\"" "" "\[library\]" \
        "cells = \[[join $names {, }]\]" "layout = \"build/mag/{cell}.mag\"" \
        "schematic = \"$library_schematic\"" "parasitics = \"$parasitics\""]
    foreach cell {lo_path lo_bias lo_tile} {
        lappend lines "" "\[\[cell\]\]" "name = \"$cell\"" "layout = \"\"" \
            "schematic = \"$cell_folder/$cell.spice\"" "parasitics = \"rc\""
    }
    lappend lines "" "\[\[bench\]\]"
    foreach {key value} $bench {
        lappend lines "$key = \"$value\""
    }
    return [join $lines \n]\n
}

proc markdown {rows} {
    set lines {}
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
        if {[llength $lines] == 1} {
            lappend lines "|[string repeat ---| [llength $row]]"
        }
    }
    join $lines \n
}
