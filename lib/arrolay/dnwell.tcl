# Deep n-well

namespace eval arrolay {}

# Paint a deep n-well around the box, with its n-well ring and n-tap ring
# Returns the n-tap ring's outer edge and the n-well's outer edge
proc arrolay::dnwell_paint {inner} {
    # Keep n-diffusion off the n-well and p-taps off the n-tap ring
    set margin [expr {max([rule dnwell_ndiff], [rule pdiff_ptap] - [rule nwell_ntap])}]
    set edge [grow $inner [expr {[rule dnwell_nwell_in] + $margin}]]
    rect dnwell {*}$edge
    set nwell_inner [grow $edge -[rule dnwell_nwell_in]]
    set nwell_outer [grow $edge [rule dnwell_nwell_out]]
    frame nwell {*}$nwell_outer [expr {[lindex $nwell_inner 0] - [lindex $nwell_outer 0]}]
    set tapbox [grow $nwell_inner [rule nwell_ntap]]
    set tap_outer [paint_ring ntap {*}$tapbox [rule tap_width]]
    return [list $tap_outer $nwell_outer]
}

proc arrolay::dnwell_check {arguments} {
    set defaults [dict create box "" group "" ringnet DVDD wellnet "" name ""]
    set values [options dnwell $defaults $arguments]
    set box [dict get $values box]
    set group [dict get $values group]
    dict set values ringnet [netname ringnet [dict get $values ringnet]]
    set ringnet [dict get $values ringnet]

    # Group inside: an NMOS pair or mirror whose p-tap body ring taps the p-well
    if {$group ne ""} {
        if {$box ne ""} {
            refuse box $box "empty when -group is given, because the group sets the box"
        }
        set kind [lindex $group 0]
        if {$kind ni {pair mirror}} {
            refuse group $group "a pair or mirror call, such as {mirror -type n -ring ptap ...}"
        }
        set inner [${kind}_check [lrange $group 1 end]]
        if {[dict get $inner type] ne "n" || [dict get $inner ring] ne "ptap"} {
            refuse group $group "an NMOS $kind with -ring ptap, whose body ring taps the isolated p-well"
        }
        if {$kind eq "pair" && [dict get $inner dnwell]} {
            refuse group $group "a pair with -dnwell 0, because this proc draws the deep n-well"
        }
        set wellnet [dict get $values wellnet]
        if {$wellnet ne "" && $wellnet ne "B"} {
            refuse wellnet $wellnet "empty or B, because the group's body ring is the p-well tap"
        }
        if {$ringnet eq "B" || $ringnet in [dict get [${kind}_spec $inner] ports]} {
            refuse ringnet $ringnet "a net other than the group's own ports"
        }
        dict set values wellnet B
        dict set values kind $kind
        dict set values inner $inner
        return [cell_name $values "dnwell_[dict get $inner name]"]
    }

    # Empty isolated well around a box
    if {$box eq ""} {
        refuse box $box "four lengths x0 y0 x1 y1 in um, or a -group"
    }
    set nm [box_nm box $box]
    dict set values boxnm $nm
    set wellnet [dict get $values wellnet]
    if {$wellnet eq ""} {
        set wellnet DVSS
    }
    set wellnet [netname wellnet $wellnet]
    if {$wellnet eq $ringnet} {
        refuse wellnet $wellnet "a net other than -ringnet $ringnet, because the p-well must not short to its deep n-well"
    }
    dict set values wellnet $wellnet
    dict set values kind box
    return [cell_name $values "dnwell_box_[join [lmap value $nm {tag $value}] _]"]
}

proc arrolay::dnwell {args} {
    set values [dnwell_check $args]
    set name [dict get $values name]
    set ringnet [dict get $values ringnet]
    set kind [dict get $values kind]
    if {$kind ne "box"} {
        set spec [${kind}_spec [dict get $values inner]]
        dict set spec dnwell 1
        dict set spec dnwnet $ringnet
        return [group_cell $name $spec]
    }

    # P-tap ring on the p-well net, inside the deep n-well
    set width [rule tap_width]
    open_cell $name
    set pwell_outer [paint_ring ptap {*}[dict get $values boxnm] $width]
    set tap_outer [lindex [dnwell_paint $pwell_outer] 0]
    set ports [list $ringnet [dict get $values wellnet]]
    label_ring $ringnet $tap_outer $width 1
    label_ring [dict get $values wellnet] $pwell_outer $width 2
    save_cell $name
    write_spice $name $ports {}
    return $name
}
