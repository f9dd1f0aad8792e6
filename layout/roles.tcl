source lib/lepus/lepus.tcl
source lib/params.tcl

# Wiring options of the capacitor roles. Each group's top and bottom plate
# tracks run as a pair, so that their coupling adds to the branch capacitor,
# which the sizing takes off the MIM units, and not to the nodes' load. The
# tracks are widened only where a plate's resistance costs more gain than
# its capacitance: both plates of the coupling capacitors and of the first
# two stages, and the third stage's bottom plates on s2. The top plates of
# the third stage and both plates of the last keep the least width, because
# there a femtofarad costs more than an ohm (review R28). The coupling
# capacitors' spines run in metal1, metal3 and metal4, as they join five
# rows.
namespace eval roles {
    variable wiring {
        coupling_cap  {-paired 1 -track {3 4} -straps 1}
        pp_stage1_cap {-paired 1 -track 4}
        pp_stage2_cap {-paired 1 -track 2}
        pp_stage3_cap {-paired 1 -track {0.28 0.7}}
        pp_stage4_cap {-paired 1}
    }
}

proc roles::param {key} {
    if {![dict exists $lepus::params $key]} {
        error "roles: lib/params.tcl has no $key"
    }
    return [dict get $lepus::params $key]
}

proc roles::resistor {role groups connect prefix} {
    list $role resarray -groups $groups -units [param ${prefix}_units] -order cc \
        -connect $connect -w [param ${prefix}_unit_w] -l [param ${prefix}_unit_l]
}

proc roles::capacitor {role groups prefix args} {
    variable wiring
    set side [param ${prefix}_unit_side]
    if {[dict exists $wiring $role]} {
        lappend args {*}[dict get $wiring $role]
    }
    list $role caparray -groups $groups -units [param ${prefix}_units] -order cc \
        -w $side -l $side {*}$args
}

# each role as {name generator options}
proc roles::calls {} {
    set phases {A B C D}
    set calls {}
    for {set stage 1} {$stage <= [param stage_count]} {incr stage} {
        set series [param stage${stage}_resistor_series]
        if {$series ni {0 1}} {
            error "roles: stage${stage}_resistor_series is \"$series\", not 0 or 1"
        }
        set connect [expr {$series ? "series" : "parallel"}]
        lappend calls [resistor pp_stage${stage}_res $phases $connect stage${stage}_resistor]
        lappend calls [capacitor pp_stage${stage}_cap $phases stage${stage}_capacitor]
    }

    # Capacitors of 20 um sides and more take no dummy ring, which would
    # double their area while the edge error of so large a unit is small.
    lappend calls [capacitor coupling_cap {P N} coupling_capacitor -dummies 0]
    lappend calls [capacitor baseband_cap {IP IN QP QN} baseband_capacitor -dummies 0]
    lappend calls [resistor isolation_res {P N} series isolation_resistor]
    lappend calls [resistor feed_res {A} series feed_resistor]
    lappend calls [capacitor bypass_cap {A} bypass_capacitor -dummies 0]
    lappend calls [capacitor decoupling_cap {A} decoupling_capacitor -dummies 0]

    # The mixer device's fingers in each of a quad's four devices. The
    # gate tracks are shielded, because unshielded they coupled gate_ip to
    # gate_in by 9.6 fF in the extracted lo_path. The tile joins G_A with
    # G_C and G_B with G_D, so each pair runs side by side inside one
    # shield, which takes about a third of the tracks' capacitance to B.
    foreach role {mixer_i mixer_q} {
        lappend calls [list $role quad -device nfet_01v8_lvt -w [param mixer_finger_width] \
            -l [param mixer_length] -fingers [param mixer_fingers] -shield 1 -tied 1]
    }
    return $calls
}

proc roles::build {out} {
    set cells {}
    foreach call [calls] {
        lassign $call role generator
        lappend cells [lepus::$generator {*}[lrange $call 2 end] -name $role -out $out]
    }
    return $cells
}

# build only when Magic runs this file, not when a test sources it
if {[file normalize [lindex $argv end]] ne [file normalize [info script]]} {
    return
}
if {[catch {roles::build build} cells]} {
    puts stderr "roles: $cells"
    exit 1
}
foreach cell $cells {
    puts "built $cell"
}
quit -noprompt
