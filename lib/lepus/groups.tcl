# Unit owners of a matched array, in placement order. groups names the
# groups, units is the count of each. Order cc repeats the groups forward
# and then backward (ABCD DCBA), so every group has the same centroid; order
# id repeats them forward only (ABCD ABCD).
proc lepus::group_sequence {groups units order} {
    if {![llength $groups]} {
        error "lepus: -groups is empty"
    }
    foreach group $groups {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $group]} {
            error "lepus: -groups holds \"$group\", which is not a plain name"
        }
    }
    if {[llength [lsort -unique $groups]] != [llength $groups]} {
        error "lepus: -groups \"$groups\" names a group twice"
    }
    set units [count units $units 1]
    set owners {}
    switch -- $order {
        cc {
            if {$units % 2} {
                error "lepus: -units $units per group has no exact centroid in order cc; use an even count"
            }
            for {set i 0} {$i < $units / 2} {incr i} {
                lappend owners {*}$groups {*}[lreverse $groups]
            }
        }
        id {
            for {set i 0} {$i < $units} {incr i} {
                lappend owners {*}$groups
            }
        }
        default {
            error "lepus: -order $order is unknown; use id or cc"
        }
    }
    return $owners
}
