# MiM core dummies

# Core dummies
# Every MiM unit that no member owns is a core dummy, on the group's lines or off them.
proc checker::passive_core {facts spec layout problems} {
    set units [dict get $facts mims]
    set owner [dict get $layout owner]
    set lines [dict get $layout lines]
    if {[llength [dict get $layout dummies]] == 0} {
        return [list 0 "core declared, but every unit on the group's lines is a member unit"]
    }
    set dummies [free_units $units $owner]

    # Pitch, size, plates, grid and places
    lassign [core_pitches $units $owner $lines] pitches found
    lappend problems {*}$found
    lappend problems {*}[core_spacings $units $owner $lines $pitches]
    set size [majority [unit_sizes mim $units [dict keys $owner]]]
    lappend problems {*}[dummy_units $units $dummies $size [dict get $spec members] {{core dummy} {core dummies}}]
    set judged [core_judged $owner $lines $pitches]
    lappend problems {*}[dummy_grid $units $owner $dummies $judged $pitches "core dummy"]
    lassign [core_symmetry $units $lines $dummies] centre found
    lappend problems {*}$found
    if {[llength $problems]} {
        return [list 0 "core declared, but [join $problems {; }]"]
    }
    set shown [lmap along {x y} {
        set pitch [dict get $pitches $along]
        expr {$pitch eq "" ? "none" : [half $pitch]}
    }]
    set noun [expr {[llength $dummies] == 1 ? "core dummy" : "core dummies"}]
    return [list 1 "core declared, [llength $dummies] $noun [join $dummies { }] of $size,\
        rows pitch [lindex $shown 0], columns pitch [lindex $shown 1], symmetric about [join $centre { }]"]
}

# Array pitch in each direction
# Adjacent member units set it where there are any, so a dummy off the pitch can't set it.
proc checker::core_pitches {units owner lines} {
    set member_spacings [dict create x {} y {}]
    set all_spacings [dict create x {} y {}]
    dict for {key line} $lines {
        set along [other [lindex $key 0]]
        set order [dict get $line order]
        foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
            set spacing [expr {[centre2 [dict get $units $b rect] $along] - [centre2 [dict get $units $a rect] $along]}]
            dict lappend all_spacings $along $spacing
            if {[dict exists $owner $a] && [dict exists $owner $b]} {
                dict lappend member_spacings $along $spacing
            }
        }
    }
    set pitches [dict create]
    set problems {}
    foreach along {x y} label {rows columns} {
        set spacings [dict get $member_spacings $along]
        if {[llength $spacings] == 0} {
            set spacings [dict get $all_spacings $along]
        }
        set spacings [lsort -integer -unique $spacings]
        dict set pitches $along ""
        if {[llength $spacings] > 1} {
            lappend problems "$label: units at pitches [join [lmap p $spacings {half $p}] {, }]"
        } elseif {[llength $spacings] == 1} {
            dict set pitches $along [lindex $spacings 0]
        }
    }
    return [list $pitches $problems]
}

# Core dummies against their neighbours
proc checker::core_spacings {units owner lines pitches} {
    set problems {}
    dict for {key line} $lines {
        set label [line_label mim $key]
        set along [other [lindex $key 0]]
        set pitch [dict get $pitches $along]
        set order [dict get $line order]
        foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
            if {$pitch eq "" || ([dict exists $owner $a] && [dict exists $owner $b])} {
                continue
            }
            set spacing [expr {[centre2 [dict get $units $b rect] $along] - [centre2 [dict get $units $a rect] $along]}]
            if {$spacing != $pitch} {
                lassign [expr {[dict exists $owner $b] ? [list $a $b] : [list $b $a]}] dummy neighbour
                lappend problems "$label: core dummy $dummy at [half $spacing] from $neighbour, pitch [half $pitch]"
            }
        }
    }
    return $problems
}

# Axes that the lines judge each core dummy along
proc checker::core_judged {owner lines pitches} {
    set judged [dict create]
    dict for {key line} $lines {
        set along [other [lindex $key 0]]
        if {[dict get $pitches $along] eq ""} {
            continue
        }
        foreach id [dict get $line order] {
            if {![dict exists $owner $id]} {
                dict lappend judged $id $along
            }
        }
    }
    return $judged
}

# Point symmetry of the core dummies
# A dummy whose top is tied to a member's plate is counted as a member unit,
# so only the empty place at its mirror or the member's unit count shows it.
proc checker::core_symmetry {units lines dummies} {
    set placed {}
    dict for {key line} $lines {
        foreach id [dict get $line order] {
            if {$id ni $placed} {
                lappend placed $id
            }
        }
    }
    lassign [bbox [lmap id $placed {dict get $units $id rect}]] x1 y1 x2 y2
    set places [dict create]
    foreach id $dummies {
        set rect [dict get $units $id rect]
        dict set places [list [centre2 $rect x] [centre2 $rect y]] $id
    }

    # Find each dummy's mirror about the array's centre
    set problems {}
    foreach id $dummies {
        set rect [dict get $units $id rect]
        set mirror [list [expr {2 * ($x1 + $x2) - [centre2 $rect x]}] [expr {2 * ($y1 + $y2) - [centre2 $rect y]}]]
        if {![dict exists $places $mirror]} {
            lappend problems "core dummy $id has no core dummy at its point-symmetric place"
        }
    }
    return [list [list [half [expr {$x1 + $x2}]] [half [expr {$y1 + $y2}]]] $problems]
}
