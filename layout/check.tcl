source lib/lepus/lepus.tcl
source benches/files.tcl

namespace eval layout_check {
    # the make targets that build each configuration's cells
    variable builders {signoff/primitives.toml primitives signoff/lo_tile.toml {roles tile}}
}

# The tables of a configuration in their order, each as {name line keys}:
# name is the header as written, such as [library] or [[cell]], line its
# line number, and keys a dict of each key to its value as written. Keys
# before the first header go under the name "". Values are not read here,
# but an array may run over several lines.
proc layout_check::config_tables {path} {
    set tables {}
    set name ""
    set start 0
    set keys [dict create]
    set open 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$open} {
            dict append keys $key \n$line
            incr open [bracket_depth $line]
            if {$open < 0} {
                error "unparsed line $number of $path: $line"
            }
            continue
        }
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^(\[\[?)\s*([\w.-]+)\s*(\]\]?)\s*(?:#.*)?$} $text -> left header right]
                && [string length $left] == [string length $right]} {
            lappend tables [list $name $start $keys]
            set name $left$header$right
            set start $number
            set keys [dict create]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(\S.*)$} $text -> key value]} {
            error "unparsed line $number of $path: $line"
        }
        if {[dict exists $keys $key]} {
            error "line $number of $path sets $key a second time in its table"
        }
        dict set keys $key $value
        set open [bracket_depth $value]
        if {$open < 0} {
            error "unparsed line $number of $path: $line"
        }
    }
    if {$open} {
        error "the value of $key in $path is not closed by its end"
    }
    lappend tables [list $name $start $keys]
    return $tables
}

# brackets opened less brackets closed on a line, strings and comments aside
proc layout_check::bracket_depth {text} {
    regsub -all {"[^"]*"} $text {} text
    regsub {#.*$} $text {} text
    expr {[regexp -all {\[} $text] - [regexp -all {\]} $text]}
}

# a value that must be one plain string
proc layout_check::string_value {value what} {
    if {![regexp {^"([^"\\]*)"\s*(?:#.*)?$} $value -> text]} {
        error "$what is $value, not a plain string"
    }
    return $text
}

# The cells of one configuration that have a layout, as {cell layout} pairs:
# the [library] cells in their order, each at the library's layout with
# {cell} put in, then the cells of the [[cell]] blocks in their order. A
# block without a layout key takes the library's, as signoff does, and one
# with layout "" has none. A block that names a library cell gives that
# cell its layout in its place.
proc layout_check::config_layouts {config} {
    set library [config_cells $config]
    set template ""
    set blocks {}
    foreach table [config_tables $config] {
        lassign $table name line keys
        if {$name eq {[library]} && [dict exists $keys layout]} {
            set template [string_value [dict get $keys layout] "the \[library\] layout of $config"]
        }
        if {$name eq {[[cell]]}} {
            lappend blocks [list $line $keys]
        }
    }
    if {$template eq ""} {
        error "the \[library\] of $config gives no layout for its cells"
    }

    set layouts [dict create]
    foreach cell $library {
        dict set layouts $cell [string map [list \{cell\} $cell] $template]
    }
    set named {}
    foreach block $blocks {
        lassign $block line keys
        set where "the \[\[cell\]\] block on line $line of $config"
        if {![dict exists $keys name]} {
            error "$where has no name"
        }
        set cell [string_value [dict get $keys name] "the name in $where"]
        if {$cell eq "" || $cell in $named} {
            error "$where names \"$cell\", which is empty or named by another block"
        }
        lappend named $cell
        if {[dict exists $keys layout]} {
            dict set layouts $cell [string_value [dict get $keys layout] "the layout in $where"]
        } else {
            dict set layouts $cell [string map [list \{cell\} $cell] $template]
        }
    }

    # Magic names a cell after its file, and the check reads it so.
    set pairs {}
    dict for {cell layout} $layouts {
        if {$layout eq ""} continue
        if {[file tail $layout] ne "$cell.mag"} {
            error "the layout $layout of $cell in $config is not named $cell.mag"
        }
        lappend pairs [list $cell $layout]
    }
    return $pairs
}

# The cells of the configurations as {cell config layout}, in their order.
proc layout_check::listed_cells {configs} {
    set listed {}
    foreach config $configs {
        foreach pair [config_layouts $config] {
            lassign $pair cell layout
            lappend listed [list $cell $config $layout]
        }
    }
    return $listed
}

# Why a listed cell's layout is not there, naming the make targets that
# build the configuration's cells, or nothing when it is there.
proc layout_check::missing_layout {layout config} {
    variable builders
    if {[file exists $layout]} {
        return ""
    }
    if {[dict exists $builders $config]} {
        return "no layout $layout; `make [dict get $builders $config]` builds the cells of $config"
    }
    return "no layout $layout, and no make target is known for the cells of $config"
}

proc layout_check::run {configs} {
    set passed 0
    set failed 0
    set worst [dict create]
    foreach item [listed_cells $configs] {
        lassign $item cell config layout
        set missing [missing_layout $layout $config]
        set found {}
        if {$missing ne ""} {
            set good 0
            set problems [list $missing]
        } else {
            lassign [lepus::check $cell -mag [file dirname $layout]] good found problems
        }
        if {$good} {
            incr passed
            puts "check $cell: passed"
        } else {
            incr failed
            puts "check $cell: FAILED"
            foreach problem $problems {
                puts "  $problem"
            }
        }
        set worst [lepus::keep_worst $worst $found]
    }
    foreach label [lsort [dict keys $worst]] {
        lassign [dict get $worst $label] offset where
        puts "worst $label offset: [lepus::um_text $offset] um, $where"
    }
    puts "layout check: $passed cells passed, $failed failed"
    return [expr {$passed && !$failed}]
}

# run only when Magic runs this file, not when a test sources it
if {[file normalize [lindex $argv end]] ne [file normalize [info script]]} {
    return
}
set configs {signoff/primitives.toml signoff/lo_tile.toml}
if {[info exists env(CHECK_CONFIGS)] && $env(CHECK_CONFIGS) ne ""} {
    set configs $env(CHECK_CONFIGS)
}
if {[catch {layout_check::run $configs} good]} {
    puts "layout check could not run: $good"
    exit 1
}
if {!$good} {
    exit 1
}
quit -noprompt
