# Matched pair

namespace eval arrolay {}

proc arrolay::pair_check {arguments} {
    set defaults [dict create type p w 1 l 0.5 units 2 pattern abba dummies 1 \
        ring ptap dnwell 0 ringnet "" dnwnet DVDD name ""]
    set values [options pair $defaults $arguments]

    # Device and model bins
    dict set values type [choice type [dict get $values type] {p n}]
    dict set values wnm [length_nm w [dict get $values w] [limit w_min] [limit w_max]]
    dict set values lnm [length_nm l [dict get $values l] [limit l_min] [limit l_max]]
    dict set values pattern [choice pattern [dict get $values pattern] {abba cross}]
    dict set values ring [choice ring [dict get $values ring] {ptap ntap none}]
    dict set values dummies [count dummies [dict get $values dummies] \
        [limit dummies_min] [limit dummies_max]]
    set units [count units [dict get $values units] [limit units_min] [limit units_max]]

    # Both patterns balance only with an even number of units per device
    if {$units % 2} {
        refuse units $units "an even number from [limit units_min] to [limit units_max] for pattern [dict get $values pattern]"
    }
    dict set values units $units

    set dnwell [dict get $values dnwell]
    if {$dnwell ni {0 1}} {
        refuse dnwell $dnwell "0 or 1"
    }
    if {$dnwell && [dict get $values type] ne "n"} {
        refuse dnwell $dnwell "0 for type p, because a deep n-well holds NMOS only"
    }
    if {$dnwell && [dict get $values ring] eq "ntap"} {
        refuse ring ntap "ptap or none with a deep n-well, whose own n-tap ring is always drawn"
    }
    dict set values dnwell $dnwell
    dict set values dnwnet [netname dnwnet [dict get $values dnwnet]]

    # Ring net: the body when the ring taps the body, else its own port
    # A deep n-well pair taps its own p-well with strips on B, so no ring is its body
    set body [expr {[dict get $values type] eq "p" ? "ntap" : "ptap"}]
    dict set values body_ring [expr {!$dnwell && [dict get $values ring] eq $body}]
    set ringnet [dict get $values ringnet]
    if {[dict get $values ring] eq "none" || [dict get $values body_ring]} {
        if {$ringnet ne "" && $ringnet ne "B"} {
            refuse ringnet $ringnet "empty, because ring [dict get $values ring] has no net of its own"
        }
        dict set values ringnet ""
    } else {
        if {$ringnet eq ""} {
            set ringnet [expr {[dict get $values ring] eq "ptap" ? "AVSS" : "AVDD"}]
        }
        set ringnet [netname ringnet $ringnet]
        if {$ringnet in {D1 D2 G1 G2 S B} || ($dnwell && $ringnet eq [dict get $values dnwnet])} {
            refuse ringnet $ringnet "a net other than the pair's own ports"
        }
        dict set values ringnet $ringnet
    }
    if {$dnwell && [dict get $values dnwnet] in {D1 D2 G1 G2 S B}} {
        refuse dnwnet [dict get $values dnwnet] "a net other than the pair's own ports"
    }

    # Body strips at the row ends must stay within the latch-up tap distance
    if {![dict get $values body_ring]} {
        set rows [pair_rows [dict get $values pattern] $units]
        set frame [row_frame [dict get $values wnm] [dict get $values lnm] [dict get $values dummies] [lindex $rows 0]]
        set reach [expr {[dict get $frame width] / 2 + [rule body_gap]}]
        if {$reach > [rule tap_reach]} {
            refuse ring [dict get $values ring] "$body for rows over [expr {2 * ([rule tap_reach] - [rule body_gap]) / 1000.0}] um, because end taps are too far from the middle fingers"
        }
    }

    if {[dict get $values name] eq ""} {
        set name "pair_[dict get $values type]_w[tag [dict get $values wnm]]_l[tag [dict get $values lnm]]"
        append name "_u${units}_[dict get $values pattern]_d[dict get $values dummies]_[dict get $values ring]"
        if {$dnwell} {
            append name _dnw
        }
        dict set values name $name
    }
    dict set values name [netname name [dict get $values name]]
    return $values
}

# Unit letters of each row: A is device 1, B device 2
proc arrolay::pair_rows {pattern units} {
    set cycle {a b b a}
    if {$pattern eq "abba"} {
        set row {}
        for {set i 0} {$i < 2 * $units} {incr i} {
            lappend row [lindex $cycle [expr {$i % 4}]]
        }
        return [list $row]
    }
    set first {}
    set second {}
    for {set i 0} {$i < $units} {incr i} {
        set letter [lindex $cycle [expr {$i % 4}]]
        lappend first $letter
        lappend second [expr {$letter eq "a" ? "b" : "a"}]
    }
    return [list $first $second]
}

# Geometry of one row in its own frame, diffusion from y 0 to w
proc arrolay::row_frame {w l dummies letters} {
    set spacing [rule licon_gate]
    set region [expr {2 * $spacing + [rule licon]}]
    set pitch [expr {$l + $region}]
    set fingers [expr {2 * [llength $letters] + 2 * $dummies}]
    set gate_row [expr {$w + [rule pc_offset] + [rule licon] / 2}]
    set bus [rule bus_pitch]
    return [dict create spacing $spacing region $region pitch $pitch fingers $fingers \
        width [expr {$fingers * $pitch + $region}] \
        top_gate $gate_row d1 [expr {$gate_row + $bus}] d2 [expr {$gate_row + 2 * $bus}] \
        bottom_gate [expr {-$gate_row + $w}] source [expr {-$gate_row + $w - $bus}] \
        top [expr {$gate_row + 2 * $bus + [rule bus_width] / 2}] \
        bottom [expr {-$gate_row + $w - $bus - [rule bus_width] / 2}]]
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

# Paint one row; returns the roles of its fingers, left to right
proc arrolay::paint_row {type w l dummies letters xend} {
    set f [row_frame $w $l $dummies $letters]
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
    set roles {}
    for {set k 0} {$k < $fingers} {incr k} {
        set inner [expr {$k - $dummies}]
        if {$inner < 0 || $inner >= 2 * [llength $letters]} {
            set role dummy
        } else {
            set role [lindex $letters [expr {$inner / 2}]]
        }
        lappend roles $role
        set gx0 [expr {$k * $pitch + $region}]
        set gx1 [expr {$gx0 + $l}]
        set gc [expr {($gx0 + $gx1) / 2}]
        if {$role eq "a"} {
            rect poly $gx0 [expr {-$overhang}] $gx1 $poly_top
            set pc0 $pc_low
            set pc1 $pc_high
            set row $top_gate
        } else {
            rect poly $gx0 [expr {$w - $poly_top}] $gx1 [expr {$w + $overhang}]
            set pc0 [expr {$w - $pc_high}]
            set pc1 [expr {$w - $pc_low}]
            set row $bottom_gate
        }
        set half [expr {$licon / 2}]
        rect pc [expr {$gc - $half}] $pc0 [expr {$gc + $half}] $pc1
        set side [expr {$half + [rule pc_li_side]}]
        rect locali [expr {$gc - $side}] $pc0 [expr {$gc + $side}] $pc1
        if {$role eq "dummy"} {
            # Tie the dummy gate to the source columns on both sides
            set left [expr {$k * $pitch + $spacing}]
            set right [expr {($k + 1) * $pitch + $spacing + $licon}]
            rect locali $left $pc0 $right $pc1
        } else {
            via_stack $gc $row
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
            set y [expr {$letter eq "a" ? $d1 : $d2}]
            rect locali $cx0 [expr {[rule licon_diff_end] - [rule pc_li_side]}] $cx1 [expr {$y + $licon / 2}]
        } else {
            set y $source
            rect locali $cx0 [expr {$y - $licon / 2}] $cx1 [expr {$w - [rule licon_diff_end] + [rule pc_li_side]}]
        }
        via_stack $xc $y
    }

    # Buses of this row
    foreach y [list $top_gate $d1 $d2 $bottom_gate $source] {
        bus $y 0 $xend
    }
    return $roles
}

proc arrolay::pair {args} {
    set values [pair_check $args]
    dict with values {}
    set cell $name
    set rows [pair_rows $pattern $units]
    set f [row_frame $wnm $lnm $dummies [lindex $rows 0]]
    set width [dict get $f width]
    set top [dict get $f top]
    set bottom [dict get $f bottom]
    set gap [rule body_gap]
    set tapw [rule tap_width]
    set body_strips [expr {!$body_ring}]

    # Columns: body strips beside the rows, spines beyond the right strip
    set right [expr {$width + ($body_strips ? $gap + $tapw : 0)}]
    set spine0 [expr {$right + [rule spine_pitch]}]
    set nets {G1 D1 D2 G2 S}
    set xend [expr {[llength $rows] > 1 ? $spine0 + 4 * [rule spine_pitch] + [rule bus_width] / 2 : $width}]

    open_cell $cell

    # Rows: the second is mirrored so that both face their buses inwards
    set offsets {0}
    if {[llength $rows] > 1} {
        lappend offsets [expr {2 * $top + $wnm + [rule bus_pitch]}]
    }
    set busrows {}
    set index 0
    foreach letters $rows offset $offsets {
        if {$index == 0} {
            place 0 1
        } else {
            place $offset -1
        }
        paint_row $type $wnm $lnm $dummies $letters $xend
        foreach key {top_gate d1 d2 bottom_gate source} net $nets {
            dict lappend busrows $net [expr {$index == 0 ? [dict get $f $key] : $offset - [dict get $f $key]}]
        }
        incr index
    }
    place 0 1
    set ylow $bottom
    set yhigh [expr {[llength $rows] > 1 ? [lindex $offsets 1] - $bottom : $top}]

    # Spines join the buses of both rows
    if {[llength $rows] > 1} {
        set half [expr {[rule bus_width] / 2}]
        set via [expr {[rule via1] / 2}]
        foreach net $nets position {0 1 2 3 4} {
            set x [expr {$spine0 + $position * [rule spine_pitch]}]
            set ys [dict get $busrows $net]
            rect metal1 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
            foreach y $ys {
                rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
            }
        }
    }

    # Body taps: two strips joined by a bus below the rows
    set x0 0
    set x1 $xend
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
        set ylow $sy0
        set x0 [expr {-$gap - $tapw}]
    }
    set x1 [expr {max($xend, $right)}]

    # Well of a PMOS pair
    if {$type eq "p"} {
        rect nwell {*}[grow [list $x0 $ylow $x1 $yhigh] [rule nwell_pdiff]]
    }

    # Rings and deep n-well
    set port 1
    set ports {D1 D2 G1 G2 S B}
    set clear [rule ring_clearance]
    set inner [list [expr {$x0 - $clear}] [expr {$ylow - $clear}] [expr {$x1 + $clear}] [expr {$yhigh + $clear}]]
    if {$body_ring} {
        set inner [grow $inner [expr {$type eq "p" ? [rule nwell_pdiff] : 0}]]
        set outer [paint_ring $ring {*}$inner $tapw]
        if {$type eq "p"} {
            rect nwell {*}[grow $outer [rule nwell_ntap]]
            rect nwell {*}$inner
        }
        set body_label [list ring $outer]
        set inner $outer
    } else {
        if {$type eq "p"} {
            set inner [grow $inner [rule nwell_pdiff]]
            rect nwell {*}$inner
        }
    }
    if {$dnwell} {
        set edge [grow $inner [expr {[rule dnwell_nwell_in] + [rule dnwell_ndiff]}]]
        rect dnwell {*}$edge
        set nwell_inner [grow $edge -[rule dnwell_nwell_in]]
        set nwell_outer [grow $edge [rule dnwell_nwell_out]]
        frame nwell {*}$nwell_outer [expr {[lindex $nwell_inner 0] - [lindex $nwell_outer 0]}]
        set tapbox [grow $nwell_inner [rule nwell_ntap]]
        set dnw_outer [paint_ring ntap {*}$tapbox $tapw]
        lappend ports $dnwnet
        set inner $nwell_outer
    }
    if {$ringnet ne ""} {
        set inner [grow $inner [rule pdiff_ptap]]
        set ring_outer [paint_ring $ring {*}$inner $tapw]
        lappend ports $ringnet
    }

    # Ports
    set labelx [expr {[dict get $f spacing]}]
    foreach net {D1 D2 G1 G2 S} {
        set y [lindex [dict get $busrows $net] 0]
        label_port $net metal2 $labelx [expr {$y - 85}] [expr {$labelx + 170}] [expr {$y + 85}] \
            [expr {[lsearch $ports $net] + 1}]
    }
    if {$body_ring} {
        label_ring B [lindex $body_label 1] $tapw [expr {[lsearch $ports B] + 1}]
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

    save_cell $cell
    write_spice $cell $ports [pair_devices $values $rows]
    return $cell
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

# SPICE devices: one instance a finger, dummies on the source
proc arrolay::pair_devices {values rows} {
    dict with values {}
    set model [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    set size [format "L=%g W=%g" [expr {$lnm / 1000.0}] [expr {$wnm / 1000.0}]]
    set lines {}
    set count [dict create a 0 b 0 dummy 0]
    foreach letters $rows {
        set fingers [expr {2 * [llength $letters] + 2 * $dummies}]
        for {set k 0} {$k < $fingers} {incr k} {
            set inner [expr {$k - $dummies}]
            if {$inner < 0 || $inner >= 2 * [llength $letters]} {
                set role dummy
                set nodes "S S S B"
                set prefix XDUM
            } elseif {[lindex $letters [expr {$inner / 2}]] eq "a"} {
                set role a
                set nodes "D1 G1 S B"
                set prefix XM1_
            } else {
                set role b
                set nodes "D2 G2 S B"
                set prefix XM2_
            }
            dict incr count $role
            lappend lines "$prefix[dict get $count $role] $nodes $model $size"
        }
    }
    return $lines
}
