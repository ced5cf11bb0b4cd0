# Rules of every group

namespace eval checker {
    # Centroid limit in nm
    variable limit 5
}

# Unit owners and shared units
proc checker::claims {found} {
    set owner [dict create]
    set claimants [dict create]
    dict for {name ids} $found {
        foreach id $ids {
            if {![dict exists $owner $id]} {
                dict set owner $id $name
            }
            dict lappend claimants $id $name
        }
    }

    # Shared units by claimants
    set shared [dict create]
    dict for {id names} $claimants {
        if {[llength $names] > 1} {
            dict lappend shared $names $id
        }
    }
    set texts [lmap {names ids} $shared {
        format "%s and %s share %s" [join [lrange $names 0 end-1] {, }] [lindex $names end] [join $ids { }]
    }]
    return [list $owner $texts]
}

# Line order, member run and ends
proc checker::line_order {entries owner} {
    set order [lmap entry [lsort -integer -index 0 $entries] {lindex $entry 1}]
    set indices {}
    set index 0
    foreach id $order {
        if {[dict exists $owner $id]} {
            lappend indices $index
        }
        incr index
    }
    set first [lindex $indices 0]
    set last [lindex $indices end]
    set outside_before [lreverse [lrange $order 0 [expr {$first - 1}]]]
    set outside_after [lrange $order [expr {$last + 1}] end]
    return [dict create order $order first $first last $last \
        before [lindex $outside_before 0] after [lindex $outside_after 0] \
        outside_before $outside_before outside_after $outside_after]
}

# Line labels
# A line is named by the coordinate of its span, so a row of gates with current
# along x reads "row y LOW HIGH", and a MiM line spanning x is a column.
proc checker::line_label {type key} {
    lassign $key coordinate low high
    set name [expr {$type eq "mim" && $coordinate eq "x" ? "column" : "row"}]
    return "$name $coordinate $low $high"
}

# Centroid rule
# A unit that two members claim would pull both centroids alike, so it fails the rule.
proc checker::rule_centroid {facts match spec layout} {
    variable limit
    set sums {}
    set names {}
    set texts {}
    set problems {}
    dict for {name rects} [dict get $layout units] {
        if {[dict exists $layout absent $name]} {
            lappend problems [dict get $layout absent $name]
            continue
        }
        set area 0
        set sx 0
        set sy 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set a [expr {($x2 - $x1) * ($y2 - $y1)}]
            incr area $a
            incr sx [expr {$a * ($x1 + $x2)}]
            incr sy [expr {$a * ($y1 + $y2)}]
        }
        lappend names $name
        lappend sums [list $area $sx $sy]
        lappend texts [format "%s at %.3f %.3f" $name [expr {double($sx) / (2 * $area)}] \
            [expr {double($sy) / (2 * $area)}]]
    }
    lappend problems {*}[dict get $layout shared]
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }

    # Greatest spread on each axis
    set ok 1
    set spreads {}
    foreach axis {x y} column {1 2} {
        set best {0 1}
        set top_numerator 0
        set top_denominator 1
        set count [llength $names]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $sums $i] ai
                lassign [lindex $sums $j] aj
                set numerator [expr {abs([lindex $sums $i $column] * $aj - [lindex $sums $j $column] * $ai)}]
                set denominator [expr {2 * $ai * $aj}]
                if {$numerator * $top_denominator > $top_numerator * $denominator} {
                    set best [list $i $j]
                    set top_numerator $numerator
                    set top_denominator $denominator
                }
            }
        }
        if {$count == 1} {
            set best {0 0}
        }
        set pair [lmap index $best {lindex $names $index}]
        lappend spreads [format "%s %.3f (%s)" $axis [expr {double($top_numerator) / $top_denominator}] $pair]
        if {$top_numerator >= $limit * $top_denominator} {
            set ok 0
        }
    }
    set text "[join $texts {, }], spread [join $spreads {, }]"
    if {!$ok} {
        append text ", not under $limit nm"
    }
    return [list $ok $text]
}

# Member units by size
proc checker::unit_sizes {type records ids} {
    set sizes [dict create]
    foreach id $ids {
        dict lappend sizes [unit_size $type [dict get $records $id]] $id
    }
    return $sizes
}

# Sizes by count, most first
proc checker::ranked_sizes {sizes} {
    return [lsort -integer -decreasing -stride 2 -index 1 [concat {*}[lmap {size ids} $sizes {
        list $size [llength $ids]
    }]]]
}

# Size that most units share, empty on a tie
proc checker::majority {sizes} {
    set ranked [ranked_sizes $sizes]
    if {[llength $ranked] > 2 && [lindex $ranked 1] == [lindex $ranked 3]} {
        return ""
    }
    return [lindex $ranked 0]
}

# Units rule
# The size that most member units share is the members' size, so an odd unit is
# named wherever it lies in the line, and a tie names every size.
proc checker::rule_units {facts match spec layout} {
    set type [dict get $spec type]
    set records [dict get $facts [dict get {p gates n gates mim mims res resistors} $type]]
    lassign [dict get {p {finger fingers} n {finger fingers} mim {unit units} res {body bodies}} $type] noun nouns
    set ids [dict keys [dict get $layout owner]]
    set sizes [unit_sizes $type $records $ids]
    set size [majority $sizes]
    if {[dict size $sizes] == 1} {
        return [list 1 "[llength $ids] member [expr {[llength $ids] == 1 ? $noun : $nouns}] of $size"]
    }

    # Name every size on a tie
    if {$size eq ""} {
        set texts [lmap {other count} [ranked_sizes $sizes] {
            format "%s (%s)" $other [join [lsort -dictionary [dict get $sizes $other]] { }]
        }]
        return [list 0 "no size holds most member $nouns: [join $texts {, }]"]
    }

    # Name the odd units
    set problems {}
    dict for {other odd} $sizes {
        if {$other eq $size} {
            continue
        }
        foreach id $odd {
            lappend problems "$noun $id $other, members $size"
        }
    }
    return [list 0 [join $problems {, }]]
}

# End names by axis
proc checker::end_names {axis} {
    return [expr {$axis eq "x" ? {left right} : {bottom top}}]
}

# Unit W and L
# A MiM unit has no current axis, so its W is taken on x.
proc checker::unit_size {type unit} {
    if {$type ne "mim"} {
        return [list W [dict get $unit w] L [dict get $unit l]]
    }
    lassign [dict get $unit rect] x1 y1 x2 y2
    return [list W [expr {$x2 - $x1}] L [expr {$y2 - $y1}]]
}

# Line-end dummy against its neighbour
proc checker::end_problems {type label side dummy neighbour noun units distance pitch} {
    set dummy_size [unit_size $type [dict get $units $dummy]]
    set member_size [unit_size $type [dict get $units $neighbour]]
    set problems {}
    foreach size {W L} {
        if {[dict get $dummy_size $size] != [dict get $member_size $size]} {
            lappend problems "$label: $side dummy $dummy $size [dict get $dummy_size $size],\
                $noun $neighbour [dict get $member_size $size]"
        }
    }
    if {$pitch ne "" && $distance != $pitch} {
        lappend problems "$label: $side dummy $dummy at [half $distance] from $neighbour, pitch [half $pitch]"
    }

    # Require the dummy in line across the row
    # The label's second word is the coordinate across the row.
    if {$type ne "mim"} {
        set across [lindex $label 1]
        set dummy_across [span [dict get $units $dummy rect] $across]
        set member_across [span [dict get $units $neighbour rect] $across]
        if {$dummy_across ne $member_across} {
            lappend problems "$label: $side dummy $dummy spans [join $dummy_across { to }] across the row,\
                $noun $neighbour [join $member_across { to }]"
        }
    }
    return $problems
}

# Axes of members and end dummies
proc checker::group_axes {records layout} {
    set ids [concat [dict keys [dict get $layout owner]] [dict get $layout dummies]]
    set axes [lsort -unique [lmap id $ids {dict get $records $id axis}]]
    return [list [expr {[llength $axes] == 1}] "[expr {[llength $axes] == 1 ? "axis" : "axes"}] [join $axes { and }]"]
}

# Ring rule
# Only contacts on the loop that closes count, not those on taps inside or outside it.
proc checker::rule_ring {facts match spec layout} {
    set box [dict get $layout box]
    set rings [dict get $spec rings]
    if {[llength $rings] == 0} {
        return [list 1 "no ring line"]
    }
    lassign $box bx1 by1 bx2 by2
    set ok 1
    set texts {}
    foreach ring $rings {
        lassign $ring kind net
        set taps [lmap {id tap} [dict get $facts taps] {
            if {[dict get $tap kind] ne $kind || [dict get $tap net] ne $net} continue
            set tap
        }]
        set rects [lmap tap $taps {dict get $tap rect}]
        if {[llength $rects] == 0} {
            set ok 0
            lappend texts "$kind $net: no $kind on $net"
            continue
        }
        if {![enclosed $rects $box]} {
            set ok 0
            lappend texts "$kind $net: open, the outside reaches the box $box"
            continue
        }

        # Closed loop with most contacted sides
        set best ""
        set missing {}
        foreach group [joined $rects] {
            set loop [lmap index $group {lindex $rects $index}]
            lassign [bbox $loop] x1 y1 x2 y2
            if {$x1 > $bx1 || $y1 > $by1 || $x2 < $bx2 || $y2 < $by2 || ![enclosed $loop $box]} {
                continue
            }
            set contacted [lmap index $group {
                if {![dict get [lindex $taps $index] contact]} continue
                lindex $rects $index
            }]
            set sides [contacted_sides $contacted $box]
            set lacking [lmap side {left right bottom top} {
                if {$side in $sides} continue
                set side
            }]
            if {$best eq "" || [llength $lacking] < [llength $missing]} {
                set best $loop
                set missing $lacking
            }
        }
        if {$best eq ""} {
            set ok 0
            lappend texts "$kind $net: the taps close around the box $box only together, in no single loop"
        } elseif {[llength $missing]} {
            set ok 0
            lappend texts "$kind $net: no contacted tap on the [join $missing { and }] side of its loop"
        } else {
            lappend texts "$kind $net: loop of [llength $best] taps closed around $box, contacted on 4 sides"
        }
    }
    return [list $ok [join $texts {; }]]
}

# Substrate taps off the ground
proc checker::substrate_taps {facts ground} {
    set substrate 0
    set problems {}
    dict for {id tap} [dict get $facts taps] {
        if {[dict get $tap region] ne "substrate"} {
            continue
        }
        incr substrate
        if {[dict get $tap kind] ne "ptap"} {
            lappend problems "substrate tap $id is [dict get $tap kind]"
        }
        if {[dict get $tap net] ne $ground} {
            lappend problems "substrate tap $id on [dict get $tap net], ground $ground"
        }
    }
    return [list $substrate $problems]
}

# Match rule
proc checker::rule_match {facts match spec layout} {
    set named {}
    dict for {name member} [dict get $spec members] {
        lappend named {*}[dict get $member nets]
    }
    foreach ring [dict get $spec rings] {
        lappend named [lindex $ring 1]
    }
    if {[dict get $spec well] ne ""} {
        lappend named [dict get $spec well]
    }
    if {[dict get $match grounded]} {
        lappend named [dict get $match ground]
    }
    foreach line [dict get $match dnwells] {
        lappend named {*}$line
    }
    set named [lsort -unique $named]
    set missing [lmap net $named {
        if {[dict exists $facts nets $net]} continue
        set net
    }]
    if {[llength $missing]} {
        return [list 0 "[join $missing {, }] not in the layout"]
    }
    return [list 1 "all [llength $named] nets found"]
}
