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
