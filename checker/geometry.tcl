# Geometry helpers

# Overlaps
proc checker::overlap {a1 a2 b1 b2} {
    return [expr {$a1 < $b2 && $b1 < $a2}]
}

proc checker::rects_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {[overlap $ax1 $ax2 $bx1 $bx2] && [overlap $ay1 $ay2 $by1 $by2]}]
}

# Spans and centres
# Centres are kept doubled, so a centre between two grid points stays a whole number of nm.
proc checker::span {rect coordinate} {
    lassign $rect x1 y1 x2 y2
    return [expr {$coordinate eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
}

proc checker::centre2 {rect coordinate} {
    return [tcl::mathop::+ {*}[span $rect $coordinate]]
}

proc checker::other {coordinate} {
    return [expr {$coordinate eq "x" ? "y" : "x"}]
}

# Gate span and centre
proc checker::across {gate} {
    return [span [dict get $gate rect] [other [dict get $gate axis]]]
}

proc checker::along2 {gate} {
    return [centre2 [dict get $gate rect] [dict get $gate axis]]
}

# Exact half
proc checker::half {value} {
    return [expr {$value % 2 ? $value / 2.0 : $value / 2}]
}

# Bounding box
proc checker::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Grid of rectangle edges
# Cell i runs from edge i-1 to edge i, so open cells lie beyond both ends.
# A cutting rectangle adds its edges but covers no cell.
proc checker::grid {rects {cutting {}}} {
    set all [concat $rects $cutting]
    set xs [lsort -integer -unique [concat {*}[lmap r $all {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $all {list [lindex $r 1] [lindex $r 3]}]]]
    set xi [dict create]
    set yi [dict create]
    set index 0
    foreach x $xs {
        dict set xi $x [incr index]
    }
    set index 0
    foreach y $ys {
        dict set yi $y [incr index]
    }
    set covered [dict create]
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xi $x1]} {$i < [dict get $xi $x2]} {incr i} {
            for {set j [dict get $yi $y1]} {$j < [dict get $yi $y2]} {incr j} {
                dict lappend covered $i,$j $index
            }
        }
        incr index
    }
    return [dict create xi $xi yi $yi nx [llength $xs] ny [llength $ys] covered $covered]
}

# Closed loop test on the 5 nm grid: flood the free space from outside
# Free space moves diagonally too, so taps that meet only at a corner leave a gap
proc checker::enclosed {rects box} {
    set grid [grid $rects [list $box]]
    dict with grid {}
    lassign $box bx1 by1 bx2 by2
    set bi1 [dict get $xi $bx1]
    set bi2 [expr {[dict get $xi $bx2] - 1}]
    set bj1 [dict get $yi $by1]
    set bj2 [expr {[dict get $yi $by2] - 1}]

    # Flood from the open corner cell
    set seen [dict create 0,0 1]
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a > $nx || $b > $ny || [dict exists $seen $a,$b]} {
                continue
            }
            if {$a >= $bi1 && $a <= $bi2 && $b >= $bj1 && $b <= $bj2} {
                return 0
            }
            if {[dict exists $covered $a,$b]} {
                continue
            }
            dict set seen $a,$b 1
            lappend stack [list $a $b]
        }
    }
    return 1
}

# Joined rectangle groups
# Covered cells join only through a side, not a corner, because free space passes a corner.
proc checker::joined {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    set covered [dict get [grid $rects] covered]
    dict for {cell indices} $covered {
        lassign [split $cell ,] i j
        set neighbours [list $i,[expr {$j + 1}] [expr {$i + 1}],$j]
        foreach other [concat [lrange $indices 1 end] {*}[lmap next $neighbours {
            if {![dict exists $covered $next]} continue
            lindex [dict get $covered $next] 0
        }]] {
            set a [join_root parent [lindex $indices 0]]
            set b [join_root parent $other]
            set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [join_root parent $index] $index
    }
    return [dict values $groups]
}

# Union-find root
proc checker::join_root {arrayname index} {
    upvar 1 $arrayname parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Box sides facing contacted taps
proc checker::contacted_sides {rects box} {
    lassign $box bx1 by1 bx2 by2
    set sides {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set spans_y [overlap $y1 $y2 $by1 $by2]
        set spans_x [overlap $x1 $x2 $bx1 $bx2]
        if {$x2 <= $bx1 && $spans_y} {
            lappend sides left
        }
        if {$x1 >= $bx2 && $spans_y} {
            lappend sides right
        }
        if {$y2 <= $by1 && $spans_x} {
            lappend sides bottom
        }
        if {$y1 >= $by2 && $spans_x} {
            lappend sides top
        }
    }
    return [lsort -unique $sides]
}
