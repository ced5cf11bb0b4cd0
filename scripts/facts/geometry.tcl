# Geometry of tiles

proc facts::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Test for the centre of inner within outer, on doubled coordinates
proc facts::holds_centre {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner x1 y1 x2 y2
    set cx [expr {$x1 + $x2}]
    set cy [expr {$y1 + $y2}]
    return [expr {2 * $ox1 <= $cx && $cx <= 2 * $ox2 && 2 * $oy1 <= $cy && $cy <= 2 * $oy2}]
}

# Group rectangles by shared edges
# Each rectangle is labelled with the index of its group's first rectangle
proc facts::components {rects} {
    array set parent {}
    set rows {}
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set parent($index) $index
        lappend rows [list $y1 $y2 $x1 $x2 $index]
        incr index
    }

    # Runs along one y span
    # Magic saves a stacked contact as one rectangle of each contact type, so runs may overlap
    set runs {}
    set previous {}
    foreach row [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $rows]]] {
        lassign $row y1 y2 x1 x2 index
        if {[llength $previous]} {
            lassign $previous py1 py2 px1 px2 first
            if {$py1 == $y1 && $py2 == $y2 && $x1 <= $px2} {
                set parent($index) $first
                set previous [list $y1 $y2 $px1 [expr {max($px2, $x2)}] $first]
                continue
            }
            lappend runs $previous
        }
        set previous $row
    }
    if {[llength $previous]} {
        lappend runs $previous
    }
    array set ends {}
    array set starts {}
    foreach run $runs {
        lassign $run y1 y2 x1 x2 index
        lappend ends(v$x2) [list $y1 $y2 $index]
        lappend starts(v$x1) [list $y1 $y2 $index]
        lappend ends(h$y2) [list $x1 $x2 $index]
        lappend starts(h$y1) [list $x1 $x2 $index]
    }

    # Sweep each edge line
    # The spans on one side of a line are disjoint, so both sides are walked in order as in a merge
    foreach key [array names ends] {
        if {![info exists starts($key)]} {
            continue
        }
        set first [lsort -integer -index 0 $ends($key)]
        set second [lsort -integer -index 0 $starts($key)]
        set i 0
        set j 0
        set first_count [llength $first]
        set second_count [llength $second]
        while {$i < $first_count && $j < $second_count} {
            lassign [lindex $first $i] a1 a2 a
            lassign [lindex $second $j] b1 b2 b
            if {min($a2, $b2) > max($a1, $b1)} {
                # Find both roots inline, halving the paths, because this loop dominates the run time
                while {$parent($a) != $a} {
                    set a [set parent($a) $parent($parent($a))]
                }
                while {$parent($b) != $b} {
                    set b [set parent($b) $parent($parent($b))]
                }
                if {$a < $b} {
                    set parent($b) $a
                } elseif {$b < $a} {
                    set parent($a) $b
                }
            }
            if {$a2 < $b2} {
                incr i
            } else {
                incr j
            }
        }
    }
    set labels {}
    for {set index 0} {$index < [llength $rects]} {incr index} {
        set root $index
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        lappend labels $root
    }
    return $labels
}

# Rectangular regions of stacked tiles
# Each entry is x1 y1 x2 y2 and a tile index, and a region keeps the index of its lowest tile
proc facts::rectangles {entries what} {
    set sorted [lsort -integer -index 1 $entries]
    set sorted [lsort -integer -index 2 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    set merged {}
    foreach entry $sorted {
        lassign $entry x1 y1 x2 y2
        if {[llength $merged]} {
            lassign [lindex $merged end] px1 py1 px2 py2 tile
            if {$px1 == $x1 && $px2 == $x2 && $py2 == $y1} {
                lset merged end [list $x1 $py1 $x2 $y2 $tile]
                continue
            }
        }
        lappend merged $entry
    }
    set labels [components $merged]
    set index 0
    foreach label $labels {
        if {$label != $index} {
            error "a $what region at [lrange [lindex $merged $index] 0 3] is not a rectangle"
        }
        incr index
    }
    return $merged
}

proc facts::scaled {rect scale} {
    return [lmap value [lrange $rect 0 3] {expr {$value * $scale}}]
}

# Tiles on each side of a rectangle, with the length they share and the side's length
proc facts::side_tiles {edges prefix rect tiles} {
    lassign $rect x1 y1 x2 y2
    set sides [dict create]
    foreach {side key low high} [list left right,$x1 $y1 $y2 right left,$x2 $y1 $y2 \
            below above,$y1 $x1 $x2 above below,$y2 $x1 $x2] {
        set found {}
        set total 0
        if {[dict exists $edges $prefix$key]} {
            foreach index [dict get $edges $prefix$key] {
                lassign [lindex $tiles $index] tx1 ty1 tx2 ty2
                if {$side in {left right}} {
                    set span [expr {min($high, $ty2) - max($low, $ty1)}]
                } else {
                    set span [expr {min($high, $tx2) - max($low, $tx1)}]
                }
                if {$span > 0} {
                    lappend found $index
                    incr total $span
                }
            }
        }
        dict set sides $side [list $found $total [expr {$high - $low}]]
    }
    return $sides
}

# Current axis, ends, length and width from the touched sides
proc facts::current_axis {has rect scale} {
    lassign $rect x1 y1 x2 y2
    if {[dict get $has left] && [dict get $has right] && ![dict get $has below] && ![dict get $has above]} {
        return [list x {left right} [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
    }
    if {[dict get $has below] && [dict get $has above] && ![dict get $has left] && ![dict get $has right]} {
        return [list y {below above} [expr {($y2 - $y1) * $scale}] [expr {($x2 - $x1) * $scale}]]
    }
    return ""
}
