package require tcltest
namespace import -force tcltest::*

set out [file join $::scratch cell]
set cases [file join $::root tests cases]

source [file join $::root tests helpers.tcl]

test cell-name-1 {parts and size tags joined, one dummy leaves no suffix} {
    lepus::cell_name "" 1 {pair nfet01v8lvt cc} {w 2000 l 150} f4
} {pair_nfet01v8lvt_cc_w2_l0p15_f4}

test cell-name-2 {a dummy count other than 1 ends the name} {
    lepus::cell_name "" 2 {cap_mim cc g2 u4} {w 20000 l 20000} {}
} {cap_mim_cc_g2_u4_w20_l20_d2}

test cell-name-3 {a name given stands as it is} {
    lepus::cell_name pp_stage4_res 3 {res_highpo cc} {w 1410 l 3995} {}
} {pp_stage4_res}

test cell-name-4 {a name given is still checked} -body {
    lepus::cell_name 4res 1 {pair} {} {}
} -returnCodes error -result {lepus: -name "4res" is not a plain cell name}

# The cell is drawn, then drawn again from its own property into a second
# folder. Magic writes the time of the save on the timestamp line, so that
# line alone is left out of the layout's comparison.
proc redrawn_alike {generator args} {
    global out
    set cell [lepus::$generator -out $out {*}$args]
    set again [lepus::redraw $cell -mag $out/mag -out $out/again]
    set stamp {(?n)^timestamp \d+$}
    set layouts [lmap folder [list $out $out/again] {regsub $stamp [read_text $folder/mag/$cell.mag] {}}]
    set subcircuits [lmap folder [list $out $out/again] {read_text $folder/spice/$cell.spice}]
    list [expr {$again eq $cell}] [string equal {*}$layouts] [string equal {*}$subcircuits]
}

test cell-redraw-1 {a pair drawn again is identical} {
    redrawn_alike pair -pattern id -w 1 -l 0.15 -fingers 2 -dummies 2
} {1 1 1}

test cell-redraw-2 {a pfet mirror of a fractional ratio drawn again is identical} {
    redrawn_alike mirror -device pfet_01v8_lvt -pattern cc -w 1 -l 0.35 -fingers 4 -ratio 1.5
} {1 1 1}

test cell-redraw-3 {a quad drawn again is identical} {
    redrawn_alike quad -w 0.5 -l 0.15 -fingers 2
} {1 1 1}

test cell-redraw-4 {a diode device drawn again is identical} {
    redrawn_alike device -w 0.95 -l 0.15 -fingers 4 -diode 1
} {1 1 1}

test cell-redraw-5 {a series resistor array under a role name drawn again is identical} {
    redrawn_alike resarray -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 3.995 -name stage_res
} {1 1 1}

test cell-redraw-6 {a capacitor array of set rows drawn again is identical} {
    redrawn_alike caparray -groups {A B} -units 4 -order cc -w 4 -l 4 -rows 2
} {1 1 1}

test cell-redraw-7 {the property holds the generator and every option but name and out} {
    set cell [lepus::quad -out $out -w 0.5 -l 0.15 -fingers 2 -name quad_parameters]
    dict get [lepus::read_mag $out/mag/$cell.mag] properties lepus_parameters
} {quad -device nfet_01v8_lvt -w 0.5 -l 0.15 -fingers 2 -dummies 1 -ring 1 -shield 0 -tied 0 -kit sky130A}

test cell-redraw-8 {a cell without the property is refused} -body {
    lepus::redraw redraw_no_parameters -mag $cases -out $out
} -returnCodes error -match glob -result {lepus: */redraw_no_parameters.mag records no lepus_parameters, so no generator can draw redraw_no_parameters again}

test cell-redraw-9 {a property that names an unknown generator is refused} -body {
    lepus::redraw redraw_unknown_generator -mag $cases -out $out
} -returnCodes error -match glob -result {lepus: */redraw_unknown_generator.mag records the generator "ladder", which is not one of pair mirror quad device resarray caparray}

test cell-redraw-10 {a garbled property is refused} -body {
    lepus::redraw redraw_garbled_parameters -mag $cases -out $out
} -returnCodes error -match glob -result "lepus: */redraw_garbled_parameters.mag records lepus_parameters \"pair -device \{nfet_01v8_lvt -w 1\", which is not a generator and its options"

test cell-redraw-11 {a cell with no layout is refused} -body {
    lepus::redraw no_such_cell -mag $cases -out $out
} -returnCodes error -match glob -result {lepus: no layout */no_such_cell.mag}
