# Transistor group rules

# Outer dummy run
# Beyond the nearest dummy, a gate is a dummy while it equals its inner neighbour
# at the spacing of the nearest dummy to the end finger.
proc checker::dummy_run {gates line} {
    set run {}
    if {[llength $line] < 3} {
        return $run
    }
    set spacing [expr {abs([along2 [dict get $gates [lindex $line 1]]] - [along2 [dict get $gates [lindex $line 0]]])}]
    for {set index 2} {$index < [llength $line]} {incr index} {
        set inner [dict get $gates [lindex $line [expr {$index - 1}]]]
        set gate [dict get $gates [lindex $line $index]]
        if {abs([along2 $gate] - [along2 $inner]) != $spacing} {
            break
        }
        set same 1
        foreach key {w l gate} {
            if {[dict get $gate $key] ne [dict get $inner $key]} {
                set same 0
            }
        }
        if {!$same} {
            break
        }
        lappend run [lindex $line $index]
    }
    return $run
}

# Fingers, rows and dummies
proc checker::gate_layout {facts spec} {
    set gates [dict get $facts gates]
    set fingers [dict create]
    dict for {name member} [dict get $spec members] {
        set ends [lsort [list [dict get $member drain] [dict get $member source]]]
        dict set fingers $name [lmap {id gate} $gates {
            if {[dict get $gate gate] ne [dict get $member gate] ||
                [lsort [list [dict get $gate left] [dict get $gate right]]] ne $ends} continue
            set id
        }]
    }
    lassign [claims $fingers] owner shared

    # Rows of member fingers
    set keys {}
    dict for {id name} $owner {
        set gate [dict get $gates $id]
        set key [list [other [dict get $gate axis]] {*}[across $gate]]
        if {$key ni $keys} {
            lappend keys $key
        }
    }

    # Row order and end dummies
    set lines [dict create]
    set dummies {}
    foreach key $keys {
        lassign $key coordinate low high
        set entries {}
        dict for {id gate} $gates {
            if {[dict get $gate axis] eq [other $coordinate] && [overlap {*}[across $gate] $low $high]} {
                lappend entries [list [along2 $gate] $id]
            }
        }
        set line [line_order $entries $owner]
        set order [dict get $line order]
        set outer [concat \
            [dummy_run $gates [list [lindex $order [dict get $line first]] {*}[dict get $line outside_before]]] \
            [dummy_run $gates [list [lindex $order [dict get $line last]] {*}[dict get $line outside_after]]]]
        foreach id [concat [dict get $line before] [dict get $line after] $outer] {
            if {$id ni $dummies} {
                lappend dummies $id
            }
        }
        dict set lines $key $line
    }

    set box ""
    set all [concat [dict keys $owner] $dummies]
    if {[llength $all]} {
        set box [bbox [lmap id $all {dict get $gates $id rect}]]
    }

    # Finger rectangles by member
    set units [dict create]
    set absent [dict create]
    dict for {name ids} $fingers {
        dict set units $name [lmap id $ids {dict get $gates $id rect}]
        if {[llength $ids] == 0} {
            dict set absent $name "$name has no fingers"
        }
    }
    return [dict create fingers $fingers owner $owner lines $lines dummies $dummies box $box \
        units $units absent $absent shared $shared]
}

# Dummies rule
proc checker::rule_dummies {facts match spec layout} {
    set type [dict get $spec type]
    set gates [dict get $facts gates]
    set owner [dict get $layout owner]
    set members [dict get $spec members]
    set problems {}
    set notes {}
    dict for {key line} [dict get $layout lines] {
        set label [line_label $type $key]
        set along [other [lindex $key 0]]
        dict with line {}
        set run [lrange $order $first $last]

        # Name strangers inside the run
        set strangers [lmap id $run {
            if {[dict exists $owner $id]} continue
            set id
        }]
        if {[llength $strangers]} {
            lappend problems "$label: [join $strangers { }] between the member fingers"
        }

        # Find one finger pitch
        set pitches [lsort -integer -unique [lmap a [lrange $run 0 end-1] b [lrange $run 1 end] {
            expr {[along2 [dict get $gates $b]] - [along2 [dict get $gates $a]]}
        }]]
        set pitch ""
        if {[llength $run] < 2} {
            lappend problems "$label: one finger, so no pitch"
        } elseif {[llength $pitches] > 1} {
            lappend problems "$label: fingers at pitches [join [lmap p $pitches {half $p}] {, }]"
        } else {
            set pitch [lindex $pitches 0]
        }

        # Judge the nearest gate beyond each end
        foreach side [end_names $along] dummy [list $before $after] finger [list [lindex $run 0] [lindex $run end]] \
            sign {-1 1} {
            if {$dummy eq ""} {
                lappend problems "$label: no gate beyond the $side end"
                continue
            }
            set distance [expr {$sign * ([along2 [dict get $gates $dummy]] - [along2 [dict get $gates $finger]])}]
            lappend problems {*}[end_problems $type $label $side $dummy $finger finger $gates $distance $pitch]
            set source [dict get $members [dict get $owner $finger] source]
            if {[dict get $gates $dummy gate] ne $source} {
                lappend problems "$label: $side dummy $dummy gate on [dict get $gates $dummy gate], source $source"
            }
        }
        lappend notes "$label pitch [expr {$pitch eq "" ? "none" : [half $pitch]}] dummies $before $after"
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {; }]]
    }
    return [list 1 [join $notes {; }]]
}

# Orientation rule
proc checker::rule_orientation {facts match spec layout} {
    set gates [dict get $facts gates]
    lassign [group_axes $gates $layout] ok text
    set counts {}
    dict for {name fingers} [dict get $layout fingers] {
        set source [dict get $spec members $name source]
        set left 0
        foreach id $fingers {
            incr left [expr {[dict get $gates $id left] eq $source}]
        }
        set right [expr {[llength $fingers] - $left}]
        if {$left != $right} {
            set ok 0
        }
        lappend counts "$name $left left $right right"
    }
    return [list $ok "$text, [join $counts {, }]"]
}

# Metal rule
# The overlap is recomputed from the gate records, whichever gate the over record names.
proc checker::rule_metal {facts match spec layout} {
    set gates [dict get $facts gates]
    set ids [concat [dict keys [dict get $layout owner]] [dict get $layout dummies]]
    set overs [dict get $facts overs]
    set problems {}
    dict for {id over} $overs {
        lassign [dict get $over rect] ax1 ay1 ax2 ay2
        foreach gate $ids {
            lassign [dict get $gates $gate rect] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx > 0 && $dy > 0} {
                lappend problems "$id [dict get $over layer] over $gate by $dx x $dy nm"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }
    return [list 1 "none of the [dict size $overs] shapes over gates overlaps its [llength $ids] gates"]
}

# Wells rule
proc checker::rule_wells {facts match spec layout} {
    set gates [dict get $facts gates]
    set type [dict get $spec type]
    set well [dict get $spec well]
    set ground [dict get $match ground]
    set fingers [dict keys [dict get $layout owner]]
    set problems {}

    # Member fingers
    foreach id $fingers {
        set gate [dict get $gates $id]
        if {[dict get $gate type] ne $type} {
            lappend problems "finger $id is type [dict get $gate type], group type $type"
        } elseif {$type eq "p"} {
            if {[dict get $gate region] ne "nwell"} {
                lappend problems "finger $id in region [dict get $gate region], not nwell"
            }
            if {[dict get $gate body] ne $well} {
                lappend problems "finger $id body [dict get $gate body], well $well"
            }
        } elseif {[dict get $gate region] eq "substrate" && [dict get $gate body] ne $ground} {
            lappend problems "finger $id body [dict get $gate body] in the substrate, ground $ground"
        }
    }

    # Substrate taps
    lassign [substrate_taps $facts $ground] substrate found
    lappend problems {*}$found

    # Deep n-wells against dnwell lines
    set lines [dict get $match dnwells]
    foreach line $lines {
        if {[lindex $line 0] eq [lindex $line 1]} {
            lappend problems "dnwell line [join $line { }] puts ring and p-well on one net"
        }
    }
    set records [dict get $facts dnwells]
    if {[llength $lines] != [dict size $records]} {
        lappend problems "[llength $lines] dnwell lines for [dict size $records] deep n-wells"
    }
    set unmatched $lines
    dict for {id dnwell} $records {
        set ring [dict get $dnwell ring]
        set pwell [dict get $dnwell pwell]

        # Take the first unmatched line with both nets
        set index 0
        foreach line $unmatched {
            if {[lindex $line 0] eq $ring && [lindex $line 1] eq $pwell} {
                break
            }
            incr index
        }
        if {$index < [llength $unmatched]} {
            set unmatched [lreplace $unmatched $index $index]
        } else {
            set declared [lmap line $unmatched {
                if {[lindex $line 0] ne $ring} continue
                lindex $line 1
            }]
            if {[llength $declared]} {
                lappend problems "deep n-well $id p-well $pwell, dnwell line says [join $declared { or }]"
            } elseif {[lsearch -exact -index 0 $lines $ring] >= 0} {
                lappend problems "deep n-well $id ring $ring p-well $pwell, its dnwell line matches another deep n-well"
            } else {
                lappend problems "deep n-well $id ring $ring has no dnwell line"
            }
        }
        dict for {tapid tap} [dict get $facts taps] {
            if {![rects_overlap [dict get $tap rect] [dict get $dnwell rect]]} {
                continue
            }
            set region [dict get $tap region]
            if {$region eq "dnring" && ([dict get $tap kind] ne "ntap" || [dict get $tap net] ne $ring)} {
                lappend problems "deep n-well $id ring tap $tapid is [dict get $tap kind] on [dict get $tap net], ring $ring"
            }
            if {$region eq "dnpwell" && [dict get $tap net] ne $pwell} {
                lappend problems "deep n-well $id p-well tap $tapid on [dict get $tap net], p-well $pwell"
            }
        }
        foreach gateid $fingers {
            set gate [dict get $gates $gateid]
            if {[dict get $gate type] eq "n" && [rects_overlap [dict get $gate rect] [dict get $dnwell rect]] &&
                [dict get $gate body] ne $pwell} {
                lappend problems "finger $gateid in deep n-well $id has body [dict get $gate body], p-well $pwell"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }
    set text "[llength $fingers] fingers of type $type"
    if {$type eq "p"} {
        append text " in nwell on $well"
    }
    append text ", $substrate substrate taps on $ground, [dict size $records] deep n-wells"
    return [list 1 $text]
}
