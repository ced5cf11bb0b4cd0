# Resistor array

namespace eval arrolay {}

proc arrolay::resarray_check {arguments} {
    set defaults [dict create w 0.35 l 2 units 2 groups 1 connect series dummies 1 name ""]
    set values [options resarray $defaults $arguments]

    # Kit widths and unit length
    set widths [limit res_widths]
    set w [dict get $values w]
    set match [expr {[string is double -strict $w] ? [lsearch -real $widths $w] : -1}]
    if {$match < 0} {
        refuse w $w "one of [join $widths {, }] um, the kit's xhigh_po widths"
    }
    dict set values wnm [length_nm w [lindex $widths $match] [lindex $widths 0] [lindex $widths end]]
    dict set values lnm [length_nm l [dict get $values l] [limit res_l_min] [limit res_l_max]]

    # Counts and connection
    set units [count units [dict get $values units] [limit res_units_min] [limit res_units_max]]
    set groups [count groups [dict get $values groups] [limit res_groups_min] [limit res_groups_max]]
    dict set values connect [choice connect [dict get $values connect] {series parallel}]
    dict set values dummies [count dummies [dict get $values dummies] \
        [limit dummies_min] [limit dummies_max]]

    # Interleaved groups balance only in mirrored pairs of places
    if {$groups > 1 && $units % 2} {
        refuse units $units "an even number from [limit res_units_min] to [limit res_units_max] for $groups groups, because each group takes mirrored pairs of places"
    }
    if {$units * $groups > [limit res_total_max]} {
        refuse units $units "at most [expr {[limit res_total_max] / $groups}] for $groups groups, because a row holds at most [limit res_total_max] units"
    }
    dict set values units $units
    dict set values groups $groups

    set name "resarray_w[tag [dict get $values wnm]]_l[tag [dict get $values lnm]]"
    append name "_u${units}_g${groups}_[dict get $values connect]_d[dict get $values dummies]"
    return [cell_name $values $name]
}

# Group of each place in the row, 1 upwards, mirrored about the middle
proc arrolay::resarray_order {groups units} {
    if {$groups == 1} {
        return [lrepeat $units 1]
    }
    set cycle {}
    for {set g 1} {$g <= $groups} {incr g} {
        lappend cycle $g
    }
    set cycle [concat $cycle [lreverse $cycle]]
    set half {}
    for {set i 0} {$i < $groups * $units / 2} {incr i} {
        lappend half [lindex $cycle [expr {$i % [llength $cycle]}]]
    }
    return [concat $half [lreverse $half]]
}

# Nets at the bottom and top of each place
proc arrolay::resarray_nets {connect order} {
    set places [dict create]
    set index 0
    foreach group $order {
        dict lappend places $group $index
        incr index
    }
    set ends [lrepeat [llength $order] {}]
    dict for {group list} $places {
        set count [llength $list]
        set k 0
        foreach place $list {
            incr k
            if {$connect eq "parallel"} {
                lset ends $place [list A$group B$group]
                continue
            }
            # Chain the units from left to right, linking tops and bottoms in turn
            set entry [expr {$k == 1 ? "A$group" : "N${group}_[expr {$k - 1}]"}]
            set exit [expr {$k == $count ? "B$group" : "N${group}_$k"}]
            if {$k % 2} {
                lset ends $place [list $entry $exit]
            } else {
                lset ends $place [list $exit $entry]
            }
        }
    }
    return $ends
}

# Tracks of one side: a list of {net first last track}, ports reaching place -1
proc arrolay::resarray_tracks {nets} {
    set spans [dict create]
    set index 0
    foreach net $nets {
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $index]
        } else {
            set first [expr {[string match N* $net] ? $index : -1}]
            dict set spans $net [list $first $index]
        }
        incr index
    }

    # Assign tracks greedily in order of the first place
    set sorted [lsort -integer -index 1 [lsort -dictionary -index 0 \
        [lmap {net span} $spans {list $net {*}$span}]]]
    set ends {}
    set tracks {}
    foreach item $sorted {
        lassign $item net first last
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $first} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $last
        } else {
            lset ends $track $last
        }
        lappend tracks [list $net $first $last $track]
    }
    return $tracks
}

# Paint one resistor body with its two contacted ends, body from y 0 to length
proc arrolay::resistor_body {x0 w length} {
    set end [rule res_end]
    set x1 [expr {$x0 + $w}]
    rect xpres $x0 0 $x1 $length
    foreach {y0 y1} [list [expr {-$end}] 0 $length [expr {$length + $end}]] {
        rect xpc $x0 $y0 $x1 $y1
        set cx0 [expr {$x0 + [rule res_mcon_side]}]
        set cx1 [expr {$x1 - [rule res_mcon_side]}]
        set cy0 [expr {$y0 + [rule res_mcon_end]}]
        set cy1 [expr {$y1 - [rule res_mcon_end]}]
        rect mcon $cx0 $cy0 $cx1 $cy1
        rect metal1 [expr {$cx0 - [rule m1_mcon_side]}] [expr {$cy0 - [rule m1_mcon_end]}] \
            [expr {$cx1 + [rule m1_mcon_side]}] [expr {$cy1 + [rule m1_mcon_end]}]
    }
}

proc arrolay::resarray {args} {
    set values [resarray_check $args]
    dict with values {}
    set cell $name
    set order [resarray_order $groups $units]
    set ends [resarray_nets $connect $order]
    set pitch [expr {$wnm + [rule res_space]}]
    set length [expr {$lnm - [rule res_length_delta]}]
    set end [rule res_end]
    set places [llength $order]
    set half [expr {[rule bus_width] / 2}]
    set via [expr {[rule via1] / 2}]

    # Places: dummies first, units from x0 of place 0
    set left [expr {-$dummies * $pitch}]
    set right [expr {($places + $dummies) * $pitch - [rule res_space]}]
    set bottom_pad [expr {-$end / 2}]
    set top_pad [expr {$length + $end / 2}]

    open_cell $cell

    # Bodies
    for {set k -$dummies} {$k < $places + $dummies} {incr k} {
        resistor_body [expr {$k * $pitch}] $wnm $length
    }

    # Tracks below and above the row, the first a bus pitch beyond the ends
    set ports {}
    foreach group [lsort -integer -unique $order] {
        lappend ports A$group B$group
    }
    set labels {}
    set extent [dict create]
    foreach side {0 1} sense {-1 1} edge [list [expr {-$end}] [expr {$length + $end}]] \
        pad [list $bottom_pad $top_pad] {
        set nets [lmap pair $ends {lindex $pair $side}]
        set tracks [resarray_tracks $nets]
        set count 0
        foreach item $tracks {
            lassign $item net first last track
            set y [expr {$edge + $sense * ($track + 1) * [rule bus_pitch]}]
            set count [expr {max($count, $track + 1)}]
            set x0 [expr {$first < 0 ? $left : $first * $pitch + $wnm / 2 - $half}]
            set x1 [expr {$last * $pitch + $wnm / 2 + $half}]
            bus $y $x0 $x1

            # Drop a metal1 stub and a via from each end on this net
            set index 0
            foreach other $nets {
                if {$other eq $net} {
                    set xc [expr {$index * $pitch + $wnm / 2}]
                    rect metal1 [expr {$xc - $half}] [expr {$y + $sense * $half}] \
                        [expr {$xc + $half}] $pad
                    rect via1 [expr {$xc - $via}] [expr {$y - $via}] [expr {$xc + $via}] [expr {$y + $via}]
                }
                incr index
            }
            if {$first < 0} {
                dict set labels $net [list $left $y]
            }
        }
        dict set extent $side [expr {$edge + $sense * ($count * [rule bus_pitch] + $half)}]
    }

    # Dummy ends strapped to the ring on metal1
    set clear [rule res_tap_space]
    set tapw [rule tap_width]
    foreach y [list $bottom_pad $top_pad] {
        rect metal1 [expr {$left - $clear - $tapw / 2}] [expr {$y - $half}] \
            [expr {-[rule res_space] - $wnm / 2}] [expr {$y + $half}]
        rect metal1 [expr {$places * $pitch + $wnm / 2}] [expr {$y - $half}] \
            [expr {$right + $clear + $tapw / 2}] [expr {$y + $half}]
    }

    # Substrate ring
    set inner [list [expr {$left - $clear}] [expr {[dict get $extent 0] - [rule ring_clearance]}] \
        [expr {$right + $clear}] [expr {[dict get $extent 1] + [rule ring_clearance]}]]
    set outer [paint_ring ptap {*}$inner $tapw]

    # Ports
    lappend ports SUB
    dict for {net place} $labels {
        lassign $place x y
        label_port $net metal2 [expr {$x + 100}] [expr {$y - 85}] [expr {$x + 270}] [expr {$y + 85}] \
            [expr {[lsearch $ports $net] + 1}]
    }
    label_ring SUB $outer $tapw [expr {[lsearch $ports SUB] + 1}]

    save_cell $cell
    write_spice $cell $ports [resarray_devices $values $order $ends]
    write_view match $cell.match [resarray_match $values]
    return $cell
}

# Match file: one member a group from its A end to its B end, inside the substrate ring
proc arrolay::resarray_match {values} {
    dict with values {}
    set lines [list "# $name resistor array, written by arrolay::resarray_match" "cell $name" \
        "group resistors type res"]
    for {set group 1} {$group <= $groups} {incr group} {
        lappend lines "member resistors R$group ends A$group B$group"
    }
    lappend lines "ring resistors ptap SUB" "ground SUB"
    return $lines
}

# SPICE devices: one kit body a unit, dummies with both ends on SUB
proc arrolay::resarray_devices {values order ends} {
    dict with values {}
    set model sky130_fd_pr__res_xhigh_po
    set size [format "w=%g l=%g" [expr {$wnm / 1000.0}] [expr {$lnm / 1000.0}]]
    set lines {}
    set count [dict create]
    foreach group $order pair $ends {
        dict incr count $group
        lappend lines "XR${group}_[dict get $count $group] [join $pair { }] SUB $model $size"
    }
    for {set k 1} {$k <= 2 * $dummies} {incr k} {
        lappend lines "XDUM$k SUB SUB SUB $model $size"
    }
    return $lines
}
