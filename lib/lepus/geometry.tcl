# Connected shapes of a list of boxes. The union is cut into strips between
# successive y edges; strips of one band that touch are one strip, and
# strips of neighbouring bands join when their x spans overlap by more than
# a point. Returns a list of shapes, each a list of boxes of the union.
proc lepus::connected_shapes {boxes} {
    if {![llength $boxes]} {
        return {}
    }
    set edges [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set pending [lsort -integer -index 1 $boxes]
    set active {}
    set strips {}
    set previous {}
    set parent {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set low [lindex $edges $k]
        set high [lindex $edges $k+1]
        set still {}
        foreach box $active {
            if {[lindex $box 3] > $low} {
                lappend still $box
            }
        }
        set active $still
        while {[llength $pending] && [lindex $pending 0 1] == $low} {
            lappend active [lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        set spans {}
        foreach box [lsort -integer -index 0 $active] {
            lassign $box x1 - x2
            if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans [list $x1 $x2]
            }
        }
        set current {}
        foreach span $spans {
            set id [llength $strips]
            lappend strips [list [lindex $span 0] $low [lindex $span 1] $high]
            lappend parent $id
            lappend current [list $id {*}$span]
            foreach before $previous {
                lassign $before other x1 x2
                if {[lindex $strips $other 3] == $low && $x1 < [lindex $span 1] && [lindex $span 0] < $x2} {
                    set parent [join_sets $parent $id $other]
                }
            }
        }
        set previous $current
    }

    set members [dict create]
    for {set id 0} {$id < [llength $strips]} {incr id} {
        dict lappend members [find_set $parent $id] [lindex $strips $id]
    }

    # strips of one span stacked without a gap become one box
    set result {}
    foreach strips [dict values $members] {
        set merged {}
        foreach strip [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 0 $strips]]] {
            lassign $strip x1 y1 x2 y2
            set last [lindex $merged end]
            if {[llength $last] && [lindex $last 0] == $x1 && [lindex $last 2] == $x2 && [lindex $last 3] == $y1} {
                lset merged end 3 $y2
            } else {
                lappend merged $strip
            }
        }
        lappend result $merged
    }
    return $result
}

proc lepus::find_set {parent id} {
    while {[lindex $parent $id] != $id} {
        set id [lindex $parent $id]
    }
    return $id
}

proc lepus::join_sets {parent first second} {
    set first [find_set $parent $first]
    set second [find_set $parent $second]
    if {$first != $second} {
        lset parent [expr {max($first, $second)}] [expr {min($first, $second)}]
    }
    return $parent
}

proc lepus::box_holds_point {box x y} {
    lassign $box x1 y1 x2 y2
    return [expr {$x1 <= $x && $x < $x2 && $y1 <= $y && $y < $y2}]
}

# The first box whose lower-left corner lies in the shape, or none.
proc lepus::first_inside {boxes shape} {
    foreach box $boxes {
        lassign $box x1 y1
        foreach part $shape {
            if {[box_holds_point $part [expr {$x1 + 1}] [expr {$y1 + 1}]]} {
                return $box
            }
        }
    }
    return {}
}

# The shape that holds the lower-left corner of a box, or none.
proc lepus::shape_at {shapes box} {
    if {![llength $box]} {
        return {}
    }
    lassign $box x1 y1
    foreach shape $shapes {
        foreach part $shape {
            if {[box_holds_point $part [expr {$x1 + 1}] [expr {$y1 + 1}]]} {
                return $shape
            }
        }
    }
    return {}
}

proc lepus::shape_bounds {shape} {
    set x1 [tcl::mathfunc::min {*}[lmap box $shape {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $shape {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $shape {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $shape {lindex $box 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# Whether the point (x, y) is closed in by the shape: a flood fill from it over
# the free cells of the shape's compressed grid must not reach the grid's edge.
proc lepus::shape_encloses_point {shape x y} {
    lassign [shape_bounds $shape] left bottom right top
    if {$x < $left || $x >= $right || $y < $bottom || $y >= $top} {
        return 0
    }
    set xs [lsort -integer -unique [concat {*}[lmap box $shape {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $shape {list [lindex $box 1] [lindex $box 3]}]]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set blocked [dict create]
    foreach box $shape {
        lassign $box x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set blocked $i,$j 1
            }
        }
    }
    set start [list [lsearch -sorted -integer -bisect $xs $x] [lsearch -sorted -integer -bisect $ys $y]]
    set seen [dict create [join $start ,] 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $seen $next] || [dict exists $blocked $next]} continue
            dict set seen $next 1
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    return 1
}

# The transform that applies inner, then outer, each {a b c d e f} with
# x' = ax + by + c and y' = dx + ey + f.
proc lepus::compose_transforms {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

proc lepus::transform_point {transform x y} {
    lassign $transform a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}
