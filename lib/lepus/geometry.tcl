# Connected shapes of a list of boxes. The union is cut into strips between
# successive y edges; strips of one band that touch are one strip, and
# strips of neighbouring bands join when their x spans overlap by more than
# a point. Returns a list of shapes, each a list of boxes of the union.
proc lepus::connected_shapes {boxes} {
    set strips {}
    set previous {}
    array set parent {}
    foreach band [band_spans $boxes] {
        lassign $band low high spans
        set current {}
        foreach span $spans {
            lassign $span x1 x2
            set id [llength $strips]
            lappend strips [list $x1 $low $x2 $high]
            set parent($id) $id
            lappend current [list $x1 $x2 $id]
        }
        join_bands parent $previous $current
        set previous $current
    }

    set members [dict create]
    for {set id 0} {$id < [llength $strips]} {incr id} {
        dict lappend members [root_set parent $id] [lindex $strips $id]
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

# The union of boxes cut into bands between successive y edges, each as
# {low high spans} with the band's x spans of the union from left to right.
proc lepus::band_spans {boxes} {
    set edges [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set pending [lsort -integer -index 1 $boxes]
    set next 0
    set active {}
    set bands {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set low [lindex $edges $k]
        set still {}
        foreach box $active {
            if {[lindex $box 3] > $low} {
                lappend still $box
            }
        }
        set active $still
        while {$next < [llength $pending] && [lindex $pending $next 1] == $low} {
            lappend active [lindex $pending $next]
            incr next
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
        lappend bands [list $low [lindex $edges $k+1] $spans]
    }
    return $bands
}

# Joins in the sets of the array parent every span {x1 x2 id} of a band with
# each span of the band below that it overlaps by more than a point. Both
# lists run left to right, so one pass finds every overlap.
proc lepus::join_bands {name below spans} {
    upvar $name parent
    set p 0
    foreach span $spans {
        lassign $span x1 x2 id
        while {$p < [llength $below] && [lindex $below $p 1] <= $x1} {
            incr p
        }
        for {set q $p} {$q < [llength $below] && [lindex $below $q 0] < $x2} {incr q} {
            union_sets parent $id [lindex $below $q 2]
        }
    }
}

# sets of ids in an array of parents, each set named by its least id
proc lepus::root_set {name id} {
    upvar $name parent
    while {$parent($id) != $id} {
        set parent($id) $parent($parent($id))
        set id $parent($id)
    }
    return $id
}

proc lepus::union_sets {name first second} {
    upvar $name parent
    set first [root_set parent $first]
    set second [root_set parent $second]
    if {$first != $second} {
        set parent([expr {max($first, $second)}]) [expr {min($first, $second)}]
    }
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

# Whether the point (x, y) is closed in by the shape: the free cells of the
# shape's compressed grid that a flood fill from the point reaches must not
# touch the grid's edge.
proc lepus::shape_encloses_point {shape x y} {
    region_encloses [free_region $shape] $x $y
}

# The plane outside a shape, for any number of points to be tested against
# it. It is cut into free spans between the shape's successive y edges, and
# spans of neighbouring bands that share more than a point are joined, as
# the free cells of the shape's compressed grid join in a flood fill. A span
# is outside when it reaches past the shape's bounds or joins one that
# does. Returns a dict of the grid lines xs and ys and, for each band, the
# lists starts, ends and outside of its free spans.
proc lepus::free_region {shape} {
    lassign [shape_bounds $shape] left bottom right top
    set xs [lsort -integer -unique [concat {*}[lmap box $shape {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $shape {list [lindex $box 1] [lindex $box 3]}]]]
    set far_left [expr {$left - 1}]
    set far_right [expr {$right + 1}]

    # set 0 is the plane beyond the bounds, below the first band
    array set parent {0 0}
    set count 1
    set previous [list [list $far_left $far_right 0]]
    set bands {}
    foreach band [band_spans $shape] {
        set current {}
        set x $far_left
        foreach span [concat [lindex $band 2] [list [list $far_right $far_right]]] {
            lassign $span x1 x2
            if {$x1 > $x} {
                set parent($count) $count
                if {$x == $far_left || $x1 == $far_right} {
                    union_sets parent $count 0
                }
                lappend current [list $x $x1 $count]
                incr count
            }
            set x $x2
        }
        join_bands parent $previous $current
        lappend bands $current
        set previous $current
    }

    # the plane above the last band is beyond the bounds
    foreach span $previous {
        union_sets parent [lindex $span 2] 0
    }

    set outside [root_set parent 0]
    set spans {}
    foreach band $bands {
        lappend spans [dict create starts [lmap span $band {lindex $span 0}] ends [lmap span $band {lindex $span 1}] \
            outside [lmap span $band {expr {[root_set parent [lindex $span 2]] == $outside}}]]
    }
    dict create xs $xs ys $ys bands $spans
}

# Whether the point (x, y) is closed in by the shape of a free region. A
# point on the shape itself is closed in when none of the four cells around
# its own is outside, as a flood fill from that cell would find.
proc lepus::region_encloses {region x y} {
    set xs [dict get $region xs]
    set ys [dict get $region ys]
    if {$x < [lindex $xs 0] || $x >= [lindex $xs end] || $y < [lindex $ys 0] || $y >= [lindex $ys end]} {
        return 0
    }
    set i [lsearch -sorted -integer -bisect $xs $x]
    set j [lsearch -sorted -integer -bisect $ys $y]
    if {$i == 0 || $j == 0 || $i == [llength $xs] - 2 || $j == [llength $ys] - 2} {
        return 0
    }
    set state [free_state $region $x $j]
    if {$state ne "shape"} {
        return [expr {$state eq "inside"}]
    }
    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
        if {[free_state $region [lindex $xs [expr {$i + $di}]] [expr {$j + $dj}]] eq "outside"} {
            return 0
        }
    }
    return 1
}

# whether x in band j lies on the shape, or in a free span inside or outside
proc lepus::free_state {region x j} {
    set band [lindex [dict get $region bands] $j]
    set k [lsearch -sorted -integer -bisect [dict get $band starts] $x]
    if {$k < 0 || $x >= [lindex [dict get $band ends] $k]} {
        return shape
    }
    expr {[lindex [dict get $band outside] $k] ? "outside" : "inside"}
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
