# Matched device group

namespace eval arrolay {}

# Geometry of one row in its own frame, diffusion from y 0 to w
# Buses above run outwards from the top gate row, buses below from the bottom gate row
proc arrolay::row_frame {w l dummies units above below} {
    set spacing [rule licon_gate]
    set region [expr {2 * $spacing + [rule licon]}]
    set pitch [expr {$l + $region}]
    set fingers [expr {2 * $units + 2 * $dummies}]
    set gate_row [expr {$w + [rule pc_offset] + [rule licon] / 2}]
    set bus [rule bus_pitch]
    set buses [dict create]
    set side [dict create]
    set index 0
    foreach net $above {
        dict set buses $net [expr {$gate_row + $index * $bus}]
        dict set side $net top
        incr index
    }
    set index 0
    foreach net $below {
        dict set buses $net [expr {$w - $gate_row - $index * $bus}]
        dict set side $net bottom
        incr index
    }
    return [dict create spacing $spacing region $region pitch $pitch fingers $fingers \
        width [expr {$fingers * $pitch + $region}] buses $buses side $side \
        nets [concat $above $below] source [lindex $below end] \
        top_gate $gate_row bottom_gate [expr {$w - $gate_row}] \
        top [expr {[dict get $buses [lindex $above end]] + [rule bus_width] / 2}] \
        bottom [expr {[dict get $buses [lindex $below end]] - [rule bus_width] / 2}]]
}

# Stacked mcon, metal1 pad and via1 on a column at height y
proc arrolay::via_stack {xc y} {
    set half [expr {[rule mcon] / 2}]
    rect mcon [expr {$xc - $half}] [expr {$y - $half}] [expr {$xc + $half}] [expr {$y + $half}]
    set pad [expr {$half + [rule m1_mcon_end]}]
    set bus [expr {[rule bus_width] / 2}]
    rect metal1 [expr {$xc - $pad}] [expr {$y - $bus}] [expr {$xc + $pad}] [expr {$y + $bus}]
    set via [expr {[rule via1] / 2}]
    rect via1 [expr {$xc - $via}] [expr {$y - $via}] [expr {$xc + $via}] [expr {$y + $via}]
}

proc arrolay::bus {y x0 x1} {
    set half [expr {[rule bus_width] / 2}]
    rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Role of finger k in a row: a member's letter or dummy
proc arrolay::finger_role {k dummies letters} {
    set inner [expr {$k - $dummies}]
    if {$inner < 0 || $inner >= 2 * [llength $letters]} {
        return dummy
    }
    return [lindex $letters [expr {$inner / 2}]]
}

# Paint one row; members maps each letter to its gate and drain nets
proc arrolay::paint_row {type w l dummies letters members f xend} {
    dict with f {}
    if {$type eq "p"} {
        set diff mvpdiff
        set contact mvpdc
    } else {
        set diff mvndiff
        set contact mvndc
    }
    set licon [rule licon]
    set pc_low [expr {$w + [rule pc_offset]}]
    set pc_high [expr {$pc_low + $licon}]
    set poly_top [expr {$pc_high + [rule pc_poly_end]}]
    set overhang [rule poly_overhang]

    # Diffusion strip
    rect $diff 0 0 $width $w

    # Gates: dummies at both ends, two fingers a unit
    for {set k 0} {$k < $fingers} {incr k} {
        set role [finger_role $k $dummies $letters]
        set gx0 [expr {$k * $pitch + $region}]
        set gx1 [expr {$gx0 + $l}]
        set gc [expr {($gx0 + $gx1) / 2}]
        set top 0
        if {$role ne "dummy"} {
            set gate [dict get $members $role gate]
            set top [expr {[dict get $side $gate] eq "top"}]
        }
        if {$top} {
            rect poly $gx0 [expr {-$overhang}] $gx1 $poly_top
            set pc0 $pc_low
            set pc1 $pc_high
        } else {
            rect poly $gx0 [expr {$w - $poly_top}] $gx1 [expr {$w + $overhang}]
            set pc0 [expr {$w - $pc_high}]
            set pc1 [expr {$w - $pc_low}]
        }
        set half [expr {$licon / 2}]
        rect pc [expr {$gc - $half}] $pc0 [expr {$gc + $half}] $pc1
        set reach [expr {$half + [rule pc_li_side]}]
        rect locali [expr {$gc - $reach}] $pc0 [expr {$gc + $reach}] $pc1
        if {$role eq "dummy"} {
            # Tie the dummy gate to the source columns on both sides
            set left [expr {$k * $pitch + $spacing}]
            set right [expr {($k + 1) * $pitch + $spacing + $licon}]
            rect locali $left $pc0 $right $pc1
        } else {
            via_stack $gc [dict get $buses $gate]
        }
    }

    # Source and drain columns
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx0 [expr {$k * $pitch + $spacing}]
        set cx1 [expr {$cx0 + $licon}]
        set xc [expr {$cx0 + $licon / 2}]
        rect $contact $cx0 [rule licon_diff_end] $cx1 [expr {$w - [rule licon_diff_end]}]
        set inner [expr {$k - $dummies}]
        if {$inner > 0 && $inner < 2 * [llength $letters] && $inner % 2} {
            set letter [lindex $letters [expr {$inner / 2}]]
            set y [dict get $buses [dict get $members $letter drain]]
            rect locali $cx0 [expr {[rule licon_diff_end] - [rule pc_li_side]}] $cx1 [expr {$y + $licon / 2}]
        } else {
            set y [dict get $buses $source]
            rect locali $cx0 [expr {$y - $licon / 2}] $cx1 [expr {$w - [rule licon_diff_end] + [rule pc_li_side]}]
        }
        via_stack $xc $y
    }

    # Buses of this row
    foreach net $nets {
        bus [dict get $buses $net] 0 $xend
    }
}

# Outline of a group: row frame, row offsets and the box of rows, spines and body strips
proc arrolay::group_outline {spec} {
    dict with spec {}
    set f [row_frame $wnm $lnm $dummies [llength [lindex $rows 0]] $above $below]
    set width [dict get $f width]
    set nets [dict get $f nets]
    set body_strips [expr {!$body_ring}]

    # Columns: body strips beside the rows, spines beyond the right strip
    set strip [expr {[rule body_gap] + [rule tap_width]}]
    set right [expr {$width + ($body_strips ? $strip : 0)}]
    set spine0 [expr {$right + [rule spine_pitch]}]
    set xend [expr {[llength $rows] > 1 ? $spine0 + ([llength $nets] - 1) * [rule spine_pitch] + [rule bus_width] / 2 : $width}]

    # Rows: the second is mirrored so that both face their buses inwards
    set offsets {0}
    if {[llength $rows] > 1} {
        lappend offsets [expr {2 * [dict get $f top] + $wnm + [rule bus_pitch]}]
    }
    set ylow [dict get $f bottom]
    set yhigh [expr {[llength $rows] > 1 ? [lindex $offsets 1] - $ylow : [dict get $f top]}]
    set x0 0
    if {$body_strips} {
        set ylow [expr {$ylow - [rule bus_pitch]}]
        set x0 [expr {-$strip}]
    }
    return [dict create frame $f offsets $offsets spine0 $spine0 xend $xend \
        box [list $x0 $ylow [expr {max($xend, $right)}] $yhigh]]
}

# Inner edge of the first ring, which is also the n-well edge of a PMOS group
proc arrolay::ring_box {spec outline} {
    set box [grow [dict get $outline box] [rule ring_clearance]]
    if {[dict get $spec type] eq "p"} {
        set box [grow $box [rule nwell_pdiff]]
    }
    return $box
}

# Farthest distance from any diffusion point to the body ring's contacts
proc arrolay::ring_reach {spec} {
    set outline [group_outline $spec]
    lassign [ring_box $spec $outline] bx0 by0 bx1 by1
    set w [dict get $spec wnm]
    set width [dict get $outline frame width]
    set contact [expr {([rule tap_width] - [rule licon]) / 2}]

    # Take the diffusion point nearest the box centre on each axis apart,
    # because the distance to a closed ring is the least of the four sides
    set x [expr {min(max(($bx0 + $bx1) / 2.0, 0), $width)}]
    set reach_x [expr {min($x - $bx0, $bx1 - $x)}]
    set reach 0
    foreach offset [dict get $outline offsets] sense [lrange {1 -1} 0 [llength [dict get $outline offsets]]-1] {
        set y0 [expr {min($offset, $offset + $sense * $w)}]
        set y1 [expr {max($offset, $offset + $sense * $w)}]
        set y [expr {min(max(($by0 + $by1) / 2.0, $y0), $y1)}]
        set reach_y [expr {min($y - $by0, $by1 - $y)}]
        set reach [expr {max($reach, min($reach_x, $reach_y))}]
    }
    return [expr {round($reach) + $contact}]
}

# Refuse fingers whose middle lies too far from the body ring, naming the widest legal finger
proc arrolay::check_ring_reach {spec} {
    set limit [rule tap_reach]
    if {[ring_reach $spec] <= $limit} {
        return
    }
    set grid [rule grid]
    set low [expr {round([limit w_min] * 1000)}]
    set high [dict get $spec wnm]
    set ring [dict get $spec ring]
    set fingers [dict get [group_outline $spec] frame fingers]
    if {[ring_reach [dict replace $spec wnm $low]] > $limit} {
        refuse ring $ring "a ring other than the body's for rows of $fingers fingers, because the ring's taps are too far from the middle fingers"
    }

    # Bisect on the grid: the reach grows with the finger width
    while {$high - $low > $grid} {
        set middle [expr {$low + ($high - $low) / $grid / 2 * $grid}]
        if {[ring_reach [dict replace $spec wnm $middle]] <= $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    refuse w [decimal [dict get $spec wnm]] "[limit w_min] to [decimal $low] um inside the $ring body ring around rows of $fingers fingers, because every diffusion must lie within 15 um of a tap contact"
}

# Paint a group of one or two rows into the open cell
# spec holds type, wnm, lnm, dummies, rows, members, above, below, ports,
# ring, body_ring, ringnet, dnwell and dnwnet; returns the cell's ports
proc arrolay::group_paint {spec} {
    dict with spec {}
    set outline [group_outline $spec]
    set f [dict get $outline frame]
    set width [dict get $f width]
    set bottom [dict get $f bottom]
    set nets [dict get $f nets]
    set gap [rule body_gap]
    set tapw [rule tap_width]
    set body_strips [expr {!$body_ring}]
    set spine0 [dict get $outline spine0]
    set xend [dict get $outline xend]
    set offsets [dict get $outline offsets]

    set busrows {}
    set index 0
    foreach letters $rows offset $offsets {
        if {$index == 0} {
            place 0 1
        } else {
            place $offset -1
        }
        paint_row $type $wnm $lnm $dummies $letters $members $f $xend
        dict for {net y} [dict get $f buses] {
            dict lappend busrows $net [expr {$index == 0 ? $y : $offset - $y}]
        }
        incr index
    }
    place 0 1
    set ylow $bottom

    # Spines join the buses of both rows
    if {[llength $rows] > 1} {
        set half [expr {[rule bus_width] / 2}]
        set via [expr {[rule via1] / 2}]
        set position 0
        foreach net $nets {
            set x [expr {$spine0 + $position * [rule spine_pitch]}]
            set ys [dict get $busrows $net]
            rect metal1 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
            foreach y $ys {
                rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
            }
            incr position
        }
    }

    # Body taps: two strips joined by a bus below the rows
    if {$body_strips} {
        set bodytap [expr {$type eq "p" ? "ntap" : "ptap"}]
        set bus_y [expr {$ylow - [rule bus_pitch] + [rule bus_width] / 2}]
        set sy0 [expr {$bus_y - [rule bus_width] / 2}]
        set sy1 [expr {[llength $rows] > 1 ? [lindex $offsets 1] : $wnm}]
        foreach sx [list [expr {-$gap - $tapw}] [expr {$width + $gap}]] {
            paint_strip $bodytap $sx $sy0 [expr {$sx + $tapw}] $sy1
            via_stack [expr {$sx + $tapw / 2}] $bus_y
        }
        bus $bus_y [expr {-$gap - $tapw}] [expr {$width + $gap + $tapw}]
    }
    lassign [dict get $outline box] x0 ylow x1 yhigh

    # Well of a PMOS group
    if {$type eq "p"} {
        rect nwell {*}[grow [list $x0 $ylow $x1 $yhigh] [rule nwell_pdiff]]
    }

    # Rings and deep n-well
    set inner [ring_box $spec $outline]
    if {$type eq "p"} {
        rect nwell {*}$inner
    }
    if {$body_ring} {
        set outer [paint_ring $ring {*}$inner $tapw]
        if {$type eq "p"} {
            rect nwell {*}[grow $outer [rule nwell_ntap]]
        }
        set body_outer $outer
        set inner $outer
    }
    if {$dnwell} {
        lassign [dnwell_paint $inner] dnw_outer inner
        lappend ports $dnwnet
    }
    if {$ringnet ne ""} {
        set inner [grow $inner [rule pdiff_ptap]]
        set ring_outer [paint_ring $ring {*}$inner $tapw]
        lappend ports $ringnet
    }

    # Ports
    set labelx [dict get $f spacing]
    foreach net $nets {
        set y [lindex [dict get $busrows $net] 0]
        label_port $net metal2 $labelx [expr {$y - 85}] [expr {$labelx + 170}] [expr {$y + 85}] \
            [expr {[lsearch $ports $net] + 1}]
    }
    if {$body_ring} {
        label_ring B $body_outer $tapw [expr {[lsearch $ports B] + 1}]
    } else {
        set y [expr {$ylow + [rule bus_width] / 2}]
        label_port B metal2 [expr {$x0 + 100}] [expr {$y - 85}] [expr {$x0 + 270}] [expr {$y + 85}] \
            [expr {[lsearch $ports B] + 1}]
    }
    if {$dnwell} {
        label_ring $dnwnet $dnw_outer $tapw [expr {[lsearch $ports $dnwnet] + 1}]
    }
    if {$ringnet ne ""} {
        label_ring $ringnet $ring_outer $tapw [expr {[lsearch $ports $ringnet] + 1}]
    }
    return $ports
}

# Vertical tap strip with its contact and metal1
proc arrolay::paint_strip {kind x0 y0 x1 y1} {
    if {$kind eq "ptap"} {
        rect mvpsd $x0 $y0 $x1 $y1
        set contact mvpsc
    } else {
        rect mvnsd $x0 $y0 $x1 $y1
        set contact mvnsc
        set margin [rule nwell_ntap]
        rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    set inset [expr {($x1 - $x0 - [rule licon]) / 2}]
    set end [rule tap_contact_side]
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]
    set over [rule pc_li_side]
    rect locali [expr {$x0 + $inset}] [expr {$y0 + $end - $over}] [expr {$x1 - $inset}] [expr {$y1 - $end + $over}]
    rect mcon [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]
    set side [rule m1_mcon_end]
    rect metal1 [expr {$x0 + $inset - $side}] [expr {$y0 + $end - $side}] \
        [expr {$x1 - $inset + $side}] [expr {$y1 - $end + $side}]
}

proc arrolay::grow {box amount} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# Refuse rows whose middle fingers lie too far from the end strips
proc arrolay::check_reach {ring body wnm lnm dummies units} {
    set f [row_frame $wnm $lnm $dummies $units G S]
    set reach [expr {[dict get $f width] / 2 + [rule body_gap]}]
    if {$reach > [rule tap_reach]} {
        refuse ring $ring "$body for rows over [expr {2 * ([rule tap_reach] - [rule body_gap]) / 1000.0}] um, because end taps are too far from the middle fingers"
    }
}

# SPICE devices: one instance a finger, dummies on the source
proc arrolay::group_devices {spec} {
    dict with spec {}
    set source [lindex $below end]
    set model [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    set size [format "L=%g W=%g" [expr {$lnm / 1000.0}] [expr {$wnm / 1000.0}]]
    set lines {}
    set count [dict create dummy 0]
    foreach letters $rows {
        set fingers [expr {2 * [llength $letters] + 2 * $dummies}]
        for {set k 0} {$k < $fingers} {incr k} {
            set role [finger_role $k $dummies $letters]
            if {$role eq "dummy"} {
                set nodes "$source $source $source B"
                set prefix XDUM
            } else {
                set member [dict get $members $role]
                set nodes "[dict get $member drain] [dict get $member gate] $source B"
                set prefix [dict get $member prefix]
            }
            dict incr count $role
            lappend lines "$prefix[dict get $count $role] $nodes $model $size"
        }
    }
    return $lines
}

# Match file: the group's members, rings and wells for the layout checker
proc arrolay::group_match {name spec} {
    dict with spec {}
    set source [lindex $below end]
    set lines [list "# $name matched group, written by arrolay::group_match" "cell $name" \
        "group $group type $type"]
    dict for {role member} $members {
        regexp {^X(.*)_$} [dict get $member prefix] -> label
        lappend lines "member $group $label drain [dict get $member drain] gate [dict get $member gate] source $source"
    }

    # Rings from the inside out
    if {$body_ring} {
        lappend lines "ring $group $ring B"
    }
    if {$dnwell} {
        lappend lines "ring $group ntap $dnwnet"
    }
    if {$ringnet ne ""} {
        lappend lines "ring $group $ring $ringnet"
    }

    # Wells and the substrate taps' net
    if {$type eq "p"} {
        lappend lines "well $group B"
    }
    if {$type eq "n" && !$dnwell} {
        lappend lines "ground B"
    } elseif {$ring eq "ptap" && $ringnet ne ""} {
        lappend lines "ground $ringnet"
    }
    if {$dnwell} {
        lappend lines "dnwell $dnwnet B"
    }
    return $lines
}

# Paint, save and write a group cell
proc arrolay::group_cell {name spec} {
    open_cell $name
    set ports [group_paint $spec]
    save_cell $name
    write_spice $name $ports [group_devices $spec]
    write_view match $name.match [group_match $name $spec]
    return $name
}
