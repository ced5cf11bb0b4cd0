# Ratioed current mirror

namespace eval arrolay {}

proc arrolay::mirror_check {arguments} {
    set defaults [dict create type n w 1 l 1 ratio {2 2} rows 1 dummies 1 \
        ring ptap ringnet "" name ""]
    set values [options mirror $defaults $arguments]

    # Device and model bins
    dict set values type [choice type [dict get $values type] {p n}]
    dict set values wnm [length_nm w [dict get $values w] [limit w_min] [limit w_max]]
    dict set values lnm [length_nm l [dict get $values l] [limit l_min] [limit l_max]]
    dict set values ring [choice ring [dict get $values ring] {ptap ntap none}]
    dict set values dummies [count dummies [dict get $values dummies] \
        [limit dummies_min] [limit dummies_max]]
    set rows [dict get $values rows]
    if {$rows ni {1 2}} {
        refuse rows $rows "1 or 2"
    }

    # Ratio: units of two fingers for each output
    set ratio [dict get $values ratio]
    set legal "a list of [limit outputs_min] to [limit outputs_max] whole numbers from 1 to [limit units_max]"
    if {[catch {llength $ratio} size] || $size < [limit outputs_min] || $size > [limit outputs_max]} {
        refuse ratio $ratio $legal
    }
    foreach units $ratio {
        if {![string is integer -strict $units] || $units < 1 || $units > [limit units_max]} {
            refuse ratio $ratio $legal
        }
    }
    set ratio [lmap units $ratio {expr {int($units)}}]
    dict set values ratio $ratio

    # Centroids coincide only with one odd member in one row, or none in two rows
    set odd [llength [lsearch -all -inline -not [lmap units $ratio {expr {$units % 2}}] 0]]
    if {$rows == 1 && $odd > 1} {
        refuse ratio $ratio "at most one odd number of units in one row, because an odd member needs the centre unit"
    }
    if {$rows == 2 && $odd > 0} {
        refuse ratio $ratio "even numbers of units in two rows, because each member needs as many units in each row"
    }

    # Ring net: the body when the ring taps the body, else its own port
    set ports [mirror_ports [llength $ratio]]
    set body [expr {[dict get $values type] eq "p" ? "ntap" : "ptap"}]
    dict set values body_ring [expr {[dict get $values ring] eq $body}]
    dict set values ringnet [guard_net [dict get $values ring] [dict get $values body_ring] \
        [dict get $values ringnet] $ports]

    # Taps must stay within the latch-up distance of every diffusion
    if {![dict get $values body_ring]} {
        set units [tcl::mathop::+ {*}$ratio]
        check_reach [dict get $values ring] $body [dict get $values wnm] [dict get $values lnm] \
            [dict get $values dummies] [expr {$units / $rows}]
    } else {
        check_ring_reach [mirror_spec $values]
    }

    set name "mirror_[dict get $values type]_w[tag [dict get $values wnm]]_l[tag [dict get $values lnm]]"
    append name "_r[join $ratio x]_rows${rows}_d[dict get $values dummies]_[dict get $values ring]"
    return [cell_name $values $name]
}

proc arrolay::mirror_ports {outputs} {
    set ports {}
    for {set i 1} {$i <= $outputs} {incr i} {
        lappend ports D$i
    }
    return [concat $ports G S B]
}

# Unit members of each row, numbered from 1 in the order of the ratio
# One row is symmetric about its centre; the second row is the first reversed
proc arrolay::mirror_rows {ratio rows} {
    set halves [lmap units $ratio {expr {$units / 2}}]
    set left [interleave $halves]
    if {$rows == 2} {
        return [list $left [lreverse $left]]
    }
    set centre {}
    set index 1
    foreach units $ratio {
        if {$units % 2} {
            set centre $index
        }
        incr index
    }
    return [list [concat $left $centre [lreverse $left]]]
}

# Members: every gate from above the row, one drain bus per output
proc arrolay::mirror_members {outputs} {
    set members [dict create]
    for {set i 1} {$i <= $outputs} {incr i} {
        dict set members $i [dict create gate G drain D$i prefix XM${i}_]
    }
    return $members
}

proc arrolay::mirror_spec {values} {
    dict with values {}
    set outputs [llength $ratio]
    set above G
    for {set i 1} {$i <= $outputs} {incr i} {
        lappend above D$i
    }
    return [dict create group mirror type $type wnm $wnm lnm $lnm dummies $dummies \
        rows [mirror_rows $ratio $rows] members [mirror_members $outputs] \
        above $above below S ports [mirror_ports $outputs] \
        ring $ring body_ring $body_ring ringnet $ringnet dnwell 0 dnwnet ""]
}

proc arrolay::mirror {args} {
    set values [mirror_check $args]
    return [group_cell [dict get $values name] [mirror_spec $values]]
}
