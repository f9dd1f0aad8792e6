namespace eval role_study {
    source [file join [file dirname [file normalize [info script]]] role_study.tcl]
}

namespace eval cell_wiring {
    variable folder build/study/cell_wiring
    variable frequency 1.8e9
}

proc cell_wiring::usage {} {
    error "usage: tclsh benches/cell_wiring.tcl ROLE ?-OPTION VALUE ...? ?-rule NAME=VALUE ...? ?-name NAME?"
}

# The role's call from layout/roles.tcl with the extra options after its
# own, so that an option given again replaces the role's.
proc cell_wiring::build_script {role options rules out} {
    set lines [list "source lib/lepus/lepus.tcl" "source layout/roles.tcl"]
    foreach {name value} $rules {
        lappend lines [list dict set lepus::rule $name $value]
    }
    lappend lines \
        "set calls \[roles::calls\]" \
        "set index \[lsearch -index 0 \$calls [list $role]\]" \
        "if {\$index < 0} { puts stderr {no role $role in layout/roles.tcl}; exit 1 }" \
        "set call \[lindex \$calls \$index\]" \
        "if {\[catch {lepus::\[lindex \$call 1\] {*}\[lrange \$call 2 end\] {*}[list $options] -name [list $role] -out [list $out]} problem\]} { puts stderr \$problem; exit 1 }" \
        "puts {built $role}" \
        "quit -noprompt"
    join $lines \n
}

proc cell_wiring::config_text {role out} {
    join [list "include = \"signoff/lo_tile.limits.toml\"" "" "\[library\]" \
        "cells = \[\"$role\"\]" "layout = \"$out/mag/{cell}.mag\"" \
        "schematic = \"$out/spice/{cell}.spice\"" "parasitics = \"rc\""] \n
}

# Options as pairs of -NAME VALUE, and rules as NAME=VALUE with a whole
# number of nm.
proc cell_wiring::parse_arguments {arguments} {
    set role [lindex $arguments 0]
    if {$role eq "" || [string match -* $role]} {
        usage
    }
    set options {}
    set rules {}
    set name ""
    foreach {option value} [lrange $arguments 1 end] {
        if {![string match -?* $option] || $value eq ""} {
            usage
        }
        switch -- $option {
            -rule {
                if {![regexp {^(\w+)=(\d+)$} $value -> rule number]} {
                    error "-rule $value is not NAME=NM"
                }
                lappend rules $rule $number
            }
            -name {
                if {![regexp {^[\w.-]+$} $value]} {
                    usage
                }
                set name $value
            }
            default {
                lappend options $option $value
            }
        }
    }
    list $role $options $rules [expr {$name eq "" ? $role : $name}]
}

# Each port's wiring from the cell's extraction with resistance: its
# capacitance to B in F, and for a capacitor port the real part of its
# impedance at the frequency in ohm, else "". Returns {rows couplings},
# each row {port farads ohms}, couplings the capacitance between every two
# ports as {ports farads}, greatest first.
proc cell_wiring::measure {text frequency capacitance} {
    set netlist [role_study::parse_netlist $text 1]
    set between [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        set nets [list [role_study::piece_net $a] [role_study::piece_net $b]]
        if {[lindex $nets 0] eq [lindex $nets 1] || "B" in $nets} continue
        set key [lsort $nets]
        if {![dict exists $between $key]} {
            dict set between $key 0.0
        }
        dict set between $key [expr {[dict get $between $key] + $farads}]
    }
    set rows {}
    foreach port [dict get $netlist ports] {
        if {$port eq "B"} continue
        set ohms ""
        if {[reaches_capacitor $netlist $port]} {
            set ohms [role_study::port_resistance $netlist $port $frequency $capacitance]
        }
        lappend rows [list $port [role_study::ground_capacitance $netlist $port B] $ohms]
    }
    set couplings [lsort -real -decreasing -index 1 [lmap {key value} $between {list $key $value}]]
    list $rows $couplings
}

proc cell_wiring::reaches_capacitor {netlist port} {
    foreach terminals [dict get $netlist devices] model [dict get $netlist models] {
        if {[role_study::device_kind [lindex $model 0]] ne "capacitor"} continue
        foreach piece $terminals {
            if {[role_study::piece_net $piece] eq $port} {
                return 1
            }
        }
    }
    return 0
}

# The greatest coupling between ports of two groups, where a port's group
# is its name after the first underscore.
proc cell_wiring::between_groups {couplings} {
    foreach item $couplings {
        lassign $item ports farads
        set groups [lmap port $ports {string range $port [string first _ $port]+1 end}]
        if {[lindex $groups 0] ne [lindex $groups 1]} {
            return $item
        }
    }
    return {}
}

proc cell_wiring::report {role rows couplings} {
    set table [list [list port "C to B (fF)" "R at 1.8 GHz (ohm)"]]
    foreach row $rows {
        lassign $row port farads ohms
        lappend table [list $port [format %.2f [expr {$farads * 1e15}]] [if {$ohms eq ""} {string cat -} {format %.2f $ohms}]]
    }
    set text "[role_study::markdown $table]\n"
    set largest [between_groups $couplings]
    if {[llength $largest]} {
        append text [format "\nlargest coupling between groups of %s: %s, %.3f fF\n" $role \
            [join [lindex $largest 0] " to "] [expr {[lindex $largest 1] * 1e15}]]
    }
    return $text
}

proc cell_wiring::main {arguments} {
    variable folder
    variable frequency
    lassign [parse_arguments $arguments] role options rules name
    set out [file join $folder $name]
    file delete -force $out
    file mkdir $out
    role_study::write_text $out/build.tcl [build_script $role $options $rules $out]
    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $out/build.tcl]
    if {[catch {exec {*}$magic < /dev/null 2>@1} output] || ![string match "*built $role*" $output]} {
        error "the build of $role failed: $output"
    }
    role_study::write_text $out/cell.toml [config_text $role $out]
    if {[catch {exec signoff extract $out/cell.toml --to $out/netlists --out $out/logs $role 2>@1} output]} {
        error "signoff extract of $role failed: $output"
    }
    set models [role_study::sizing::kit_models [role_study::kit_path]]
    lassign [measure [role_study::read_text $out/netlists/$role.spice] $frequency \
        [list role_study::mim_capacitance $models]] rows couplings
    puts -nonewline [report $role $rows $couplings]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cell_wiring::main $argv} problem]} {
        puts stderr "cell_wiring: $problem"
        exit 1
    }
}
