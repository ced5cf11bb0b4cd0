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
    set taken {D1 D2 G1 G2 S B}
    if {$dnwell} {
        lappend taken [dict get $values dnwnet]
    }
    dict set values ringnet [guard_net [dict get $values ring] [dict get $values body_ring] \
        [dict get $values ringnet] $taken]
    if {$dnwell && [dict get $values dnwnet] in {D1 D2 G1 G2 S B}} {
        refuse dnwnet [dict get $values dnwnet] "a net other than the pair's own ports"
    }

    # Taps must stay within the latch-up distance of every diffusion
    if {![dict get $values body_ring]} {
        set rows [pair_rows [dict get $values pattern] $units]
        check_reach [dict get $values ring] $body [dict get $values wnm] [dict get $values lnm] \
            [dict get $values dummies] [llength [lindex $rows 0]]
    } else {
        check_ring_reach [pair_spec $values]
    }

    set name "pair_[dict get $values type]_w[tag [dict get $values wnm]]_l[tag [dict get $values lnm]]"
    append name "_u${units}_[dict get $values pattern]_d[dict get $values dummies]_[dict get $values ring]"
    if {$dnwell} {
        append name _dnw
    }
    return [cell_name $values $name]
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

# Members: device 1 takes its gate from above the row, device 2 from below
proc arrolay::pair_members {} {
    return [dict create \
        a [dict create gate G1 drain D1 prefix XM1_] \
        b [dict create gate G2 drain D2 prefix XM2_]]
}

proc arrolay::pair_spec {values} {
    dict with values {}
    return [dict create group pair type $type wnm $wnm lnm $lnm dummies $dummies \
        rows [pair_rows $pattern $units] members [pair_members] \
        above {G1 D1 D2} below {G2 S} ports {D1 D2 G1 G2 S B} \
        ring $ring body_ring $body_ring ringnet $ringnet dnwell $dnwell dnwnet $dnwnet]
}

proc arrolay::pair {args} {
    set values [pair_check $args]
    return [group_cell [dict get $values name] [pair_spec $values]]
}
