# MiM unit-capacitor array

namespace eval arrolay {}

proc arrolay::caparray_check {arguments} {
    set defaults [dict create w 2 l 2 rows 1 columns 1 groups {C 1} dummies 1 bottom BOT name ""]
    set values [options caparray $defaults $arguments]

    # Unit size and array
    dict set values wnm [length_nm w [dict get $values w] [limit cap_min] [limit cap_max]]
    dict set values lnm [length_nm l [dict get $values l] [limit cap_min] [limit cap_max]]
    set rows [count rows [dict get $values rows] 1 [limit cap_rows_max]]
    set columns [count columns [dict get $values columns] 1 [limit cap_columns_max]]
    dict set values rows $rows
    dict set values columns $columns
    dict set values dummies [count dummies [dict get $values dummies] 0 1]
    set bottom [netname bottom [dict get $values bottom]]
    dict set values bottom $bottom

    # Groups: name and unit count pairs
    set groups [dict get $values groups]
    set units [expr {$rows * $columns}]
    set form "name and unit count pairs, 1 to [limit cap_groups_max] groups"
    if {[catch {llength $groups} size] || $size == 0 || $size % 2 || $size > 2 * [limit cap_groups_max]} {
        refuse groups $groups $form
    }
    set names {}
    set counts {}
    set odd {}
    foreach {group number} $groups {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $group]} {
            refuse groups $groups "$form, each name a net name of letters, digits and underscores"
        }
        if {[string tolower $group] in [string tolower [concat $names [list $bottom]]]} {
            refuse groups $groups "$form, each name once and none equal to the bottom plate $bottom"
        }
        if {![string is integer -strict $number] || $number < 1 || $number > $units} {
            refuse groups $groups "$form, each count a whole number from 1 to $units"
        }
        if {$number % 2} {
            lappend odd $group
        }
        lappend names $group
        lappend counts [expr {int($number)}]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $units} {
        refuse groups $groups "at most $units units in all on $rows x $columns"
    }

    # Only the centre unit can hold the odd unit of a group
    if {[llength $odd] > 1} {
        refuse groups $groups "at most one group with an odd count, because only the centre unit is its own mirror"
    }
    if {[llength $odd] == 1 && ($rows % 2 == 0 || $columns % 2 == 0)} {
        refuse groups $groups "even counts only on $rows x $columns, because an odd count needs the centre unit of odd rows and columns"
    }
    dict set values names $names
    dict set values counts $counts

    set name "caparray_w[tag [dict get $values wnm]]_l[tag [dict get $values lnm]]_r${rows}_c${columns}"
    foreach group $names number $counts {
        append name _$group$number
    }
    append name _d[dict get $values dummies]
    set values [cell_name $values $name]
    return $values
}

# Core arrangement: rows of group indices, -1 for a dummy
# Each unit at (i, j) has its mirror of the same group at (rows-1-i, columns-1-j)
proc arrolay::caparray_grid {rows columns counts} {
    set units [expr {$rows * $columns}]
    set half [expr {$units / 2}]
    set grid [lrepeat $rows [lrepeat $columns -1]]

    # Pairs per group
    set weights {}
    set odd -1
    set index 0
    foreach number $counts {
        lappend weights [expr {$number / 2}]
        if {$number % 2} {
            set odd $index
        }
        incr index
    }
    set pairs [tcl::mathop::+ {*}$weights]

    # Leave the cells farthest from the centre to the dummies
    set cells {}
    for {set k 0} {$k < $half} {incr k} {
        set i [expr {$k / $columns}]
        set j [expr {$k % $columns}]
        set distance [expr {(2 * $i - $rows + 1) ** 2 + (2 * $j - $columns + 1) ** 2}]
        lappend cells [list $i $j $distance]
    }
    set cells [lrange [lsort -integer -decreasing -index 2 $cells] [expr {$half - $pairs}] end]

    # Deal the rest in serpentine order, each group spread along it
    set cells [lsort -command [list apply {{columns a b} {
        lassign $a i j
        lassign $b m n
        set first [expr {$i * $columns + ($i % 2 ? $columns - 1 - $j : $j)}]
        set second [expr {$m * $columns + ($m % 2 ? $columns - 1 - $n : $n)}]
        return [expr {$first - $second}]
    }} $columns] $cells]
    foreach cell $cells member [interleave $weights] {
        set best [expr {$member - 1}]
        lassign $cell i j
        lset grid $i $j $best
        lset grid [expr {$rows - 1 - $i}] [expr {$columns - 1 - $j}] $best
    }

    # Centre unit of an odd array
    if {$units % 2} {
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] $odd
    }
    return $grid
}

# Full grid with the dummy ring
proc arrolay::caparray_layout {values} {
    dict with values {}
    set core [caparray_grid $rows $columns $counts]
    if {!$dummies} {
        return $core
    }
    set edge [lrepeat [expr {$columns + 2}] -1]
    set grid [list $edge]
    foreach row $core {
        lappend grid [concat -1 $row -1]
    }
    lappend grid $edge
    return $grid
}

# Depth of the bottom plate below a row, which holds the dummies' via3 ties
proc arrolay::caparray_tie {} {
    return [expr {[rule via3_mim_space] + [rule via3] + [rule mim_m3_surround]}]
}

# Height of a row's gap: the tie strip, then one metal5 bus slot per group over no metal3
proc arrolay::caparray_gap {groups} {
    return [expr {[caparray_tie] + ($groups - 1) * [rule cap_bus_pitch] + [rule cap_bus_width] + [rule mim_m3_surround]}]
}

proc arrolay::caparray_cut {layer xc yc size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc arrolay::caparray {args} {
    set values [caparray_check $args]
    dict with values {}
    set cell $name
    set grid [caparray_layout $values]
    set slots [llength $names]
    set gap [caparray_gap $slots]
    set tie [caparray_tie]
    set pitch_x [expr {$wnm + [rule mim_spacing]}]
    set pitch_y [expr {$lnm + $gap}]
    set width [expr {[llength [lindex $grid 0]] * $pitch_x - [rule mim_spacing]}]
    set inset [rule mim_contact_inset]
    set top_edge [expr {$inset - [rule mim_top_surround]}]
    set surround [rule mim_m3_surround]
    set via3 [rule via3]
    set via4 [rule via4]
    set bus [rule cap_bus_width]
    set rail_x0 [expr {$width + [rule mim_m3_space]}]
    set rail_x1 [expr {$rail_x0 + $bus}]

    # Keep unit centres on the grid when W is an odd number of grid steps
    set grid_step [rule grid]
    set half_w [expr {$wnm / (2 * $grid_step) * $grid_step}]

    open_cell $cell

    # Units, row 0 at the top; each drops an m4 stub into the gap below it
    set buses {}
    set row 0
    foreach members $grid {
        set y1 [expr {-$row * $pitch_y}]
        set y0 [expr {$y1 - $lnm}]

        # Bottom plate strip of the row, out to the rail
        rect metal3 [expr {-$surround}] [expr {$y0 - $tie}] $rail_x1 [expr {$y1 + $surround}]

        set column 0
        foreach group $members {
            set x0 [expr {$column * $pitch_x}]
            set x1 [expr {$x0 + $wnm}]
            set xc [expr {$x0 + $half_w}]
            rect mimcap $x0 $y0 $x1 $y1
            rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
            rect metal4 [expr {$x0 + $top_edge}] [expr {$y0 + $top_edge}] [expr {$x1 - $top_edge}] [expr {$y1 - $top_edge}]
            if {$group < 0} {
                # Tie a dummy's top plate down to the strip below it
                set yv [expr {$y0 - [rule via3_mim_space] - $via3 / 2}]
                caparray_cut via3 $xc $yv $via3
                rect metal4 [expr {$xc - $via4 / 2}] [expr {$yv - $via3 / 2 - [rule mim_top_surround]}] \
                    [expr {$xc + $via4 / 2}] [expr {$y0 + $top_edge}]
            } else {
                set yb [expr {$y0 - $tie - $group * [rule cap_bus_pitch] - $bus / 2}]
                caparray_cut via4 $xc $yb $via4
                rect metal4 [expr {$xc - $via4 / 2}] [expr {$yb - $via4 / 2}] [expr {$xc + $via4 / 2}] [expr {$y0 + $top_edge}]
                dict set buses $group $row $yb
            }
            incr column
        }
        incr row
    }

    # Rail joins the strips on the right, clear of the units
    set rail_y0 [expr {-($row - 1) * $pitch_y - $lnm - $tie}]
    rect metal3 $rail_x0 $rail_y0 $rail_x1 $surround

    # Spines left of the array join each group's buses in metal4
    set ports [concat $names [list $bottom]]

    # Buses run from their spine to past the last column's stubs
    set xend [expr {$width - $wnm + $half_w + $bus / 2}]
    for {set g 0} {$g < $slots} {incr g} {
        set xs [expr {-[rule cap_spine_clearance] - $via4 / 2 - $g * [rule cap_spine_pitch]}]
        set ys [dict values [dict get $buses $g]]
        foreach yb $ys {
            rect metal5 [expr {$xs - $bus / 2}] [expr {$yb - $bus / 2}] $xend [expr {$yb + $bus / 2}]
            caparray_cut via4 $xs $yb $via4
        }
        set top [expr {[tcl::mathfunc::max {*}$ys] + $via4 / 2}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $via4 / 2}]
        rect metal4 [expr {$xs - $via4 / 2}] $low [expr {$xs + $via4 / 2}] $top

        # Label the top bus beyond its via4, where it is metal5 alone
        set ytop [tcl::mathfunc::max {*}$ys]
        label_port [lindex $names $g] metal5 [expr {$xs - $bus / 2}] [expr {$ytop - 85}] \
            [expr {$xs - $via4 / 2}] [expr {$ytop + 85}] [expr {$g + 1}]
    }
    label_port $bottom metal3 $rail_x0 [expr {$surround - 170}] $rail_x1 $surround [llength $ports]

    save_cell $cell
    write_spice $cell $ports [caparray_devices $values $grid]
    write_view match $cell.match [caparray_match $values]
    return $cell
}

# Match file: one member a group on the shared bottom plate, with its unit count
proc arrolay::caparray_match {values} {
    dict with values {}
    set lines [list "# $name MiM array, written by arrolay::caparray_match" "cell $name" "group caps type mim"]
    foreach group $names number $counts {
        lappend lines "member caps $group top $group bottom $bottom units $number"
    }
    # Without a dummy ring, the free core places are the only dummies
    if {!$dummies} {
        set free [expr {$rows * $columns - [tcl::mathop::+ {*}$counts]}]
        lappend lines [expr {$free ? "dummies caps core" : "dummies caps none"}]
    }
    return $lines
}

# SPICE devices: one kit instance a unit, top plate first, dummies shorted to the bottom plate
proc arrolay::caparray_devices {values grid} {
    dict with values {}
    set model sky130_fd_pr__cap_mim_m3_1
    set size [format "W=%g L=%g" [expr {$wnm / 1000.0}] [expr {$lnm / 1000.0}]]
    set lines {}
    set numbers [dict create]
    foreach members $grid {
        foreach group $members {
            dict incr numbers $group
            set number [dict get $numbers $group]
            if {$group < 0} {
                lappend lines "XDUM$number $bottom $bottom $model $size"
            } else {
                lappend lines "XC[expr {$group + 1}]_$number [lindex $names $group] $bottom $model $size"
            }
        }
    }
    return $lines
}
