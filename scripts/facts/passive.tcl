# MiM and resistor records

proc facts::mim_records {} {
    variable tiles
    variable scale

    # Refuse the second MiM layer
    set second [of_types {mimcap2 mimcap2contact}]
    if {[llength $second]} {
        error "a mimcap2 shape at [scaled [lindex $tiles [lindex $second 0]] $scale] is a unit of sky130_fd_pr__cap_mim_m3_2, which the facts do not describe"
    }

    # MiM units
    # Both types lie in one plane, so their tiles never overlap and the area test is exact
    set indices [of_types {mimcap mimcapcontact}]
    set groups [dict create]
    foreach index $indices label [components [lmap index $indices {rect_of $index}]] {
        dict lappend groups [lindex $indices $label] $index
    }
    set units {}
    dict for {first group} $groups {
        set rects [lmap index $group {rect_of $index}]
        set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
        set area [tcl::mathop::+ {*}[lmap rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            expr {($rx2 - $rx1) * ($ry2 - $ry1)}
        }]]
        if {$area != ($x2 - $x1) * ($y2 - $y1)} {
            error "a MiM region within [scaled [list $x1 $y1 $x2 $y2] $scale] is not a rectangle"
        }
        lappend units [list $x1 $y1 $x2 $y2 $first]
    }
    set units [lsort -integer -index 1 [lsort -integer -index 0 $units]]

    # Bottom plate under each unit
    # Magic reads a mimcap only where CAPM lies over MET3, so metal3 covers every unit
    set plates [of_types {metal3 via2 via3}]
    set lines {}
    set number 0
    foreach unit $units {
        incr number
        set rect [lrange $unit 0 3]
        set bottoms {}
        foreach index $plates {
            if {[overlaps [lindex $tiles $index] $rect]} {
                lappend bottoms [net_of $index]
            }
        }
        set bottoms [lsort -unique $bottoms]
        if {[llength $bottoms] != 1} {
            error "MiM unit m$number at [scaled $rect $scale] has [expr {[llength $bottoms] ? "the nets [join $bottoms {, }]" : "no metal3"}] under it"
        }
        lappend lines [format "mim m%d rect %d %d %d %d top %s bottom %s" \
            $number {*}[scaled $rect $scale] [net_of [lindex $unit 4]] [lindex $bottoms 0]]
    }
    return $lines
}

proc facts::res_records {} {
    variable tiles
    variable scale

    # Resistor bodies and contacted ends
    set entries [lmap index [of_types xpolyres] {list {*}[rect_of $index] $index}]
    set bodies [rectangles $entries "resistor body"]
    set bodies [lsort -integer -index 1 [lsort -integer -index 0 $bodies]]
    set terminals [dict create]
    foreach index [of_types xpolycontact] {
        lassign [lindex $tiles $index] x1 y1 x2 y2
        dict lappend terminals left,$x1 $index
        dict lappend terminals right,$x2 $index
        dict lappend terminals below,$y1 $index
        dict lappend terminals above,$y2 $index
    }

    set end_names {left left right right below lower above upper}
    set lines {}
    set number 0
    foreach body $bodies {
        incr number
        lassign $body x1 y1 x2 y2 tile
        set rect [list $x1 $y1 $x2 $y2]
        set id r$number

        # Ends on two opposite sides
        set sides [dict create]
        set spans [dict create]
        dict for {side touching} [side_tiles $terminals "" $rect $tiles] {
            lassign $touching found total edge
            dict set sides $side $found
            dict set spans $side [list $total $edge]
        }
        set has [dict map {side found} $sides {expr {[llength $found] > 0}}]
        set shape [current_axis $has $rect $scale]
        if {$shape ne ""} {
            lassign $shape axis ends length width
        } else {
            set touched [lmap side [dict keys [dict filter $has value 1]] {dict get $end_names $side}]
            set where [expr {[llength $touched] == 0 ? "no side" : "its [join $touched { and }] side[expr {[llength $touched] > 1 ? "s" : ""}]"}]
            error "resistor $id at [scaled $rect $scale] has xpolycontact on $where, not on exactly two opposite sides"
        }

        # End nets, each end across the whole body
        set end_nets {}
        foreach side $ends {
            set end [dict get $end_names $side]
            lassign [dict get $spans $side] total edge
            if {$total != $edge} {
                error "resistor $id at [scaled $rect $scale] has xpolycontact on [expr {$total * $scale}] of the [expr {$edge * $scale}] nm of its $end end"
            }
            set side_nets [lsort -unique [lmap index [dict get $sides $side] {net_of $index}]]
            if {[llength $side_nets] != 1} {
                error "resistor $id at [scaled $rect $scale] has the nets [join $side_nets {, }] on its $end end"
            }
            lappend end_nets [lindex $side_nets 0]
        }

        # Body net
        set nwell [nwell_under $rect]
        if {$nwell >= 0} {
            set body [net_of $nwell]
        } else {
            set well [dnwell_of $rect]
            set body [pwell_body $rect $well]
            if {[llength $body] != 1} {
                error "resistor $id at [scaled $rect $scale] has no body net: its [expr {$well < 0 ? "substrate" : "deep n-well"}] [lindex $body 1]"
            }
        }
        lappend lines [format "res %s rect %d %d %d %d axis %s w %d l %d left %s right %s body %s" \
            $id {*}[scaled $rect $scale] $axis $width $length {*}$end_nets $body]
    }
    return $lines
}
