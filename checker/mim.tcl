# MiM unit counts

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
