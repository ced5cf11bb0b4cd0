# Gate, tap, well and over records

proc facts::gate_records {} {
    variable tiles
    variable gates
    variable scale

    # Diffusion edges by polarity
    set edges [dict create]
    foreach polarity {p n} types {{mvpdiff mvpdiffc} {mvndiff mvndiffc}} {
        foreach index [of_types $types] {
            lassign [lindex $tiles $index] x1 y1 x2 y2
            dict lappend edges $polarity,left,$x1 $index
            dict lappend edges $polarity,right,$x2 $index
            dict lappend edges $polarity,below,$y1 $index
            dict lappend edges $polarity,above,$y2 $index
        }
    }

    set lines {}
    set number 0
    foreach gate $gates {
        incr number
        lassign $gate x1 y1 x2 y2 tile polarity
        set rect [list $x1 $y1 $x2 $y2]
        set id g$number

        # Diffusion on each side
        set sides [dict map {side touching} [side_tiles $edges $polarity, $rect $tiles] {lindex $touching 0}]
        set has [dict map {side found} $sides {expr {[llength $found] > 0}}]
        set shape [current_axis $has $rect $scale]
        if {$shape ne ""} {
            lassign $shape axis ends length width
        } else {
            error "gate $id at [scaled $rect $scale] has diffusion on [join [dict keys [dict filter $has value 1]] { and }], not on exactly two opposite sides"
        }
        set end_nets {}
        foreach side $ends {
            set side_nets [lsort -unique [lmap index [dict get $sides $side] {net_of $index}]]
            if {[llength $side_nets] != 1} {
                error "gate $id at [scaled $rect $scale] has the nets [join $side_nets {, }] on its $side side"
            }
            lappend end_nets [lindex $side_nets 0]
        }
        set gate_net [net_of $tile]

        # Body and region
        set nwell [nwell_under $rect]
        if {$polarity eq "p"} {
            if {$nwell < 0} {
                error "PMOS gate $id at [scaled $rect $scale] has no n-well"
            }
            set body [net_of $nwell]
            set region nwell
        } else {
            if {$nwell >= 0} {
                error "NMOS gate $id at [scaled $rect $scale] sits in an n-well"
            }
            set well [dnwell_of $rect]
            set region [expr {$well < 0 ? "substrate" : "dnpwell"}]
            set body [pwell_body $rect $well]
            if {[llength $body] != 1} {
                error "NMOS gate $id at [scaled $rect $scale] has no body net: its [expr {$well < 0 ? "substrate" : "deep n-well"}] [lindex $body 1]"
            }
        }
        lappend lines [format "gate %s rect %d %d %d %d type %s axis %s w %d l %d gate %s body %s region %s left %s right %s" \
            $id {*}[scaled $rect $scale] $polarity $axis $width $length $gate_net $body $region {*}$end_nets]
    }
    return $lines
}

# Taps from the bottom row up
proc facts::tap_records {} {
    variable roles
    variable tiles
    variable scale
    set taps {}
    foreach index [of_types {mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont}] {
        lappend taps [list {*}[rect_of $index] $index]
    }
    set taps [lsort -integer -index 1 [lsort -integer -index 0 $taps]]
    set lines {}
    set number 0
    foreach tap $taps {
        incr number
        set index [lindex $tap 4]
        set rect [lrange $tap 0 3]
        lassign [dict get $roles [lindex $tiles $index 4]] - kind contact
        set well [dnwell_of $rect]
        if {$kind eq "ptap"} {
            set region [expr {$well < 0 ? "substrate" : "dnpwell"}]
        } else {
            set region [expr {$well < 0 ? "nwell" : "dnring"}]
        }
        lappend lines [format "tap t%d rect %d %d %d %d kind %s contact %d region %s net %s" \
            $number {*}[scaled $rect $scale] $kind $contact $region [net_of $index]]
    }
    return $lines
}

proc facts::dnwell_records {} {
    variable dnwells
    variable scale
    set lines {}
    set number 0
    foreach well $dnwells {
        set pwell [region_net $number]
        incr number
        if {[llength $pwell] != 1} {
            error "the p-well of deep n-well d$number at [scaled $well $scale] [lindex $pwell 1]"
        }
        lappend lines [format "dnwell d%d rect %d %d %d %d ring %s pwell %s" \
            $number {*}[scaled $well $scale] [net_of [lindex $well 4]] $pwell]
    }
    return $lines
}

proc facts::over_records {} {
    variable conductors
    variable tiles
    variable gates
    variable scale

    # Gate rows by y span
    set rows [dict create]
    set gate_number 0
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        incr gate_number
        dict lappend rows "$y1 $y2" $x1 $x2 $gate_number
    }

    # Shapes over gates
    set lines {}
    set number 0
    foreach index [of_types [dict keys $conductors]] {
        lassign [lindex $tiles $index] x1 y1 x2 y2 type
        dict for {span row} $rows {
            lassign $span row_y1 row_y2
            if {$y2 <= $row_y1 || $row_y2 <= $y1} {
                continue
            }
            foreach {gate_x1 gate_x2 gate_number} $row {
                if {$x2 <= $gate_x1 || $gate_x2 <= $x1} {
                    continue
                }
                foreach layer [dict get $conductors $type] {
                    incr number
                    lappend lines [format "over o%d layer %s rect %d %d %d %d gate g%d" \
                        $number $layer {*}[scaled [list $x1 $y1 $x2 $y2] $scale] $gate_number]
                }
            }
        }
    }
    return $lines
}
