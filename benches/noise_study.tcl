# Noise at the bias node of the tile schematic with variants of the feed
# resistor, the isolation resistors and the bypass capacitor, with and
# without the bypass capacitor, worst over the specification's corners and
# temperatures. Every run goes through signoff sim, which loads the kit's
# combined model library. Run from the project root:
#   tclsh benches/noise_study.tcl

variable study_folder build/study/noise
variable condition_count 15

source [file join [file dirname [file normalize [info script]]] files.tcl]

# A series chain of res_high_po_1p41 units of the role cells' length from
# one net to another, as device lines.
proc chain {name from to units length} {
    set lines {}
    for {set k 1} {$k <= $units} {incr k} {
        set a [expr {$k == 1 ? $from : "${name}_$k"}]
        set b [expr {$k == $units ? $to : "${name}_[expr {$k + 1}]"}]
        lappend lines "x${name}_$k $a $b vss sky130_fd_pr__res_high_po_1p41 l=$length"
    }
    return [join $lines \n]
}

proc replace_line {text pattern replacement} {
    set count [regsub -line -- $pattern $text [string map {\\ \\\\ & \\&} $replacement] text]
    if {$count != 1} {
        error "the pattern \"$pattern\" matched $count lines"
    }
    return $text
}

# One variant: copies of the tile's schematics in the variant's folder with
# the changes applied, and a configuration of its own.
proc write_variant {name changes bypass} {
    variable study_folder
    set folder [file join $study_folder $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {lo_path lo_bias lo_tile params} {
        file copy cells/$file.spice $folder/$file.spice
    }
    if {!$bypass} {
        if {[catch {exec patch -s -d $folder -p2 < tests/faults/bypass_capacitor.patch} problem]} {
            error "the bypass fault patch did not apply in $folder: $problem"
        }
    }
    dict for {file pairs} $changes {
        set text [read_text $folder/$file.spice]
        foreach {pattern replacement} $pairs {
            set text [replace_line $text $pattern $replacement]
        }
        write_text $folder/$file.spice $text
    }

    write_text $folder/study.toml [tile_study_config [config_cells signoff/lo_tile.toml] \
        build/spice/{cell}.spice $folder {name noise deck benches/noise.sp}]
    return $folder/study.toml
}

# Every condition's noise from signoff sim's output, as {condition value}.
proc noise_values {output} {
    variable condition_count
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^noise (\S+ temp=\S+): (.*)$} $line -> condition rest]} continue
        if {![regexp {^vn_bias_nv=(\S+)$} $rest -> value]} {
            error "no noise figure at $condition: $rest"
        }
        if {![finite_number $value]} {
            error "garbled noise \"$value\" at $condition"
        }
        lappend values [list $condition $value]
    }
    if {[llength $values] != $condition_count} {
        error "[llength $values] noise values, not $condition_count"
    }
    return $values
}

proc extremes {values} {
    set sorted [lsort -real -index 1 $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# signoff sim exits non-zero when a row is missed, which a variant without
# the bypass capacitor is meant to do, so its status is not read. Every one
# of the conditions must still give a value.
proc run_variant {config} {
    catch {exec signoff sim $config noise -j 2 2>@1} output
    if {[catch {extremes [noise_values $output]} result]} {
        error "signoff sim $config: $result\n$output"
    }
    return $result
}

proc main {} {
    set p [read_params lib/params.tcl]
    set unit_l [dict get $p feed_resistor_unit_l]
    set side [dict get $p bypass_capacitor_unit_side]
    set feed_units [dict get $p feed_resistor_units]
    set isolation_units [dict get $p isolation_resistor_units]
    set bypass_units [dict get $p bypass_capacitor_units]

    # variants as {name description changes}
    set bypass_line {^xbypass vbias vss vss bypass_cap$}
    set variants [list \
        [list design "the role cells: feed $feed_units units, isolation $isolation_units units a side, bypass $bypass_units units" {}] \
        [list bypass_20pf "bypass 12 units of $side um as device lines" \
            [dict create lo_bias [list $bypass_line [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} {
                format "xbypass_%d vbias vss sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" $k $side $side}] \n]]]] \
        [list bypass_30pf "bypass 18 units of $side um as device lines" \
            [dict create lo_bias [list $bypass_line [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {
                format "xbypass_%d vbias vss sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" $k $side $side}] \n]]]] \
        [list isolation_31k "isolation one unit a side" \
            [dict create lo_path [list {^xisolation vbias line_p vbias line_n vss isolation_res$} \
                "[chain isolation_p vbias line_p 1 $unit_l]\n[chain isolation_n vbias line_n 1 $unit_l]"]]] \
        [list isolation_125k "isolation 4 units a side" \
            [dict create lo_path [list {^xisolation vbias line_p vbias line_n vss isolation_res$} \
                "[chain isolation_p vbias line_p 4 $unit_l]\n[chain isolation_n vbias line_n 4 $unit_l]"]]] \
        [list feed_500k "feed 16 units" \
            [dict create lo_bias [list {^xfeed replica vbias vss feed_res$} [chain feed replica vbias 16 $unit_l]]]]]

    set rows {}
    foreach variant $variants {
        lassign $variant name description changes
        set row [list $name $description]
        foreach bypass {1 0} {
            if {!$bypass && [string match bypass_* $name]} {
                lappend row - -
                continue
            }
            set config [write_variant [expr {$bypass ? $name : "${name}_without"}] $changes $bypass]
            lassign [run_variant $config] least greatest
            lappend row [format "%.1f (%s)" [lindex $least 1] [lindex $least 0]] \
                [format "%.1f (%s)" [lindex $greatest 1] [lindex $greatest 0]]
        }
        lappend rows $row
    }
    set lines [list "variant | change | with bypass, least | with bypass, greatest | without, least | without, greatest"]
    foreach row $rows {
        lappend lines [join $row " | "]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main problem]} {
        puts stderr "noise_study: $problem"
        exit 1
    }
}
