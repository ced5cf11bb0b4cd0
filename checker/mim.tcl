# MiM unit counts and dummies

# Unit counts against the member lines
# A point-symmetric member of an even count never holds the centre unit, so a
# centre dummy tied to its top is named.
proc checker::mim_counts {facts spec layout} {
    set units [dict get $facts mims]
    set owner [dict get $layout owner]
    set centre [centre_unit $units]
    set problems {}
    set notes {}
    dict for {name member} [dict get $spec members] {
        set declared [dict get $member units]
        if {$declared eq ""} {
            continue
        }
        set count [llength [dict get $layout units $name]]
        if {$count == $declared} {
            lappend notes "$name $count"
            continue
        }
        set text "$name has $count [expr {$count == 1 ? "unit" : "units"}], its member line says units $declared"
        if {$declared % 2 == 0 && $centre ne "" && [dict exists $owner $centre] && [dict get $owner $centre] eq $name} {
            append text ", and the centre unit $centre is on $name although an even count leaves the centre free"
        }
        lappend problems $text
    }
    return [list $problems $notes]
}

# Unit at the centre of the box of every MiM unit, empty when none sits there
proc checker::centre_unit {units} {
    if {[dict size $units] == 0} {
        return ""
    }
    lassign [bbox [lmap {id unit} $units {dict get $unit rect}]] x1 y1 x2 y2
    dict for {id unit} $units {
        set rect [dict get $unit rect]
        if {[centre2 $rect x] == $x1 + $x2 && [centre2 $rect y] == $y1 + $y2} {
            return $id
        }
    }
    return ""
}

# MiM units that no member owns
proc checker::free_units {units owner} {
    return [lsort -dictionary [lmap id [dict keys $units] {
        if {[dict exists $owner $id]} continue
        set id
    }]]
}

# Size and plates of dummies
proc checker::dummy_units {units ids size members names} {
    lassign $names noun nouns
    set bottoms [lsort -unique [lmap {name member} $members {dict get $member bottom}]]
    set problems {}
    if {$size eq "" && [llength $ids]} {
        lappend problems "no members' size to judge the $nouns by"
    }
    foreach id $ids {
        set dummy [dict get $units $id]
        set dummy_size [unit_size mim $dummy]
        if {$size ne "" && $dummy_size ne $size} {
            lappend problems "$noun $id $dummy_size, members $size"
        }
        if {[dict get $dummy top] ne [dict get $dummy bottom]} {
            lappend problems "$noun $id top on [dict get $dummy top], bottom [dict get $dummy bottom]"
        } elseif {[dict get $dummy bottom] ni $bottoms} {
            lappend problems "$noun $id on [dict get $dummy bottom], member bottom [join $bottoms { or }]"
        }
    }
    return $problems
}

# Dummy centres on the grid of member centres
# An axis that a member line already judged a dummy along is left to that line.
proc checker::dummy_grid {units owner ids judged pitches noun} {
    set centres [dict create]
    foreach axis {x y} {
        dict set centres $axis [lsort -integer -unique [lmap id [dict keys $owner] {
            centre2 [dict get $units $id rect] $axis
        }]]
    }
    set problems {}
    foreach id $ids {
        foreach axis {x y} {
            if {[dict exists $judged $id] && $axis in [dict get $judged $id]} {
                continue
            }
            set pitch [dict get $pitches $axis]
            set centre [centre2 [dict get $units $id rect] $axis]
            set nearest [grid_point $centre [dict get $centres $axis] $pitch]
            if {$nearest ne "" && $nearest != $centre} {
                set text "$noun $id at $axis [half $centre], off the grid of member centres at $axis [half $nearest]"
                if {$pitch ne ""} {
                    append text ", pitch [half $pitch]"
                }
                lappend problems $text
            }
        }
    }
    return $problems
}

# Nearest grid point to a centre
# Without a pitch the grid holds the member centres alone.
proc checker::grid_point {centre lines pitch} {
    set best ""
    foreach line $lines {
        if {$pitch eq "" || $pitch <= 0} {
            set point $line
        } else {
            set offset [expr {($centre - $line) % $pitch}]
            set point [expr {2 * $offset <= $pitch ? $centre - $offset : $centre - $offset + $pitch}]
        }
        if {$best eq "" || abs($point - $centre) < abs($best - $centre)} {
            set best $point
        }
    }
    return $best
}

# Dummies beyond the reach of the line ends
# Only the nearest unit beyond each end of a member line is an end dummy, so ring
# corners, units past the end dummies and free places inside a run are judged here.
proc checker::ends_free {units owner members judged sized pitches} {
    set free [free_units $units $owner]
    set others [lmap id $free {
        if {$id in $sized} continue
        set id
    }]
    set size [majority [unit_sizes mim $units [dict keys $owner]]]
    set problems [dummy_units $units $others $size $members {dummy dummies}]
    lappend problems {*}[dummy_grid $units $owner $free $judged $pitches dummy]
    set note ""
    if {[llength $others]} {
        set note "[llength $others] dummies off the line ends [join $others { }] of $size on the grid of member centres"
    }
    return [list $problems $note]
}
