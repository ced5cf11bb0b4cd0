# Pieces, nets and regions

# Net probe in Magic
proc facts::node {type rect} {
    lassign $rect x1 y1
    box values ${x1}i ${y1}i [expr {$x1 + 1}]i [expr {$y1 + 1}]i
    select clear
    select area $type
    if {$type ni [lindex [what -list] 0]} {
        error "a probe of $type at $rect selects [lindex [what -list] 0]"
    }
    set name [getnode]
    select clear
    if {$name eq ""} {
        error "no net found on $type at $rect"
    }
    if {![regexp {^[^\s\{\}\"]+$} $name]} {
        error "net '$name' on $type at $rect is not a single token"
    }
    return $name
}

proc facts::generated {name} {
    return [string match *# $name]
}

proc facts::find_root {index} {
    variable parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Join two pieces under the lower index, so that a piece's root is its first tile
proc facts::join_pieces {a b} {
    variable parent
    set a [find_root $a]
    set b [find_root $b]
    if {$a != $b} {
        set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
    }
}

proc facts::of_types {types} {
    variable bytype
    set indices {}
    foreach type $types {
        if {[dict exists $bytype $type]} {
            lappend indices {*}[dict get $bytype $type]
        }
    }
    return $indices
}

proc facts::rect_of {index} {
    variable tiles
    return [lrange [lindex $tiles $index] 0 3]
}

# Net of a tile, probed once for each piece
proc facts::net_of {index} {
    variable tiles
    variable names
    variable probes
    set root [find_root $index]
    if {![dict exists $names $root]} {
        lassign [lindex $tiles [dict get $probes $root]] x1 y1 x2 y2 type
        dict set names $root [node $type [list $x1 $y1 $x2 $y2]]
    }
    return [dict get $names $root]
}

# Deep n-well under a rectangle, -1 for none
proc facts::dnwell_of {rect} {
    variable dnwells
    set index 0
    foreach well $dnwells {
        if {[overlaps $well $rect]} {
            return $index
        }
        incr index
    }
    return -1
}

# Net of a p-well region
# Region -1 is the substrate, and a region without one net gives the word ambiguous and the reason
proc facts::region_net {region} {
    variable regions
    variable pbody
    if {[dict exists $regions $region]} {
        return [dict get $regions $region]
    }
    set roots {}
    foreach index [of_types $pbody] {
        if {[dnwell_of [rect_of $index]] == $region} {
            dict set roots [find_root $index] 1
        }
    }
    set labelled {}
    set islands {}
    foreach root [dict keys $roots] {
        set name [net_of $root]
        if {[generated $name]} {
            lappend islands $name
        } else {
            lappend labelled $name
        }
    }
    set labelled [lsort -unique $labelled]
    if {[llength $labelled] == 1} {
        set net [lindex $labelled 0]
    } elseif {[llength $labelled] > 1} {
        set net [list ambiguous "joins the nets [join $labelled {, }]"]
    } elseif {[llength $islands] == 1} {
        set net [lindex $islands 0]
    } elseif {[llength $islands] == 0} {
        set net [list ambiguous "has no p-tap and no p-well"]
    } else {
        set net [list ambiguous "has [llength $islands] untapped p-well parts and no p-tap"]
    }
    dict set regions $region $net
    return $net
}

# Body net outside the n-wells
# Returns the net, or the word ambiguous and the reason
proc facts::pwell_body {rect well} {
    variable tiles
    set body ""
    foreach index [of_types pwell] {
        if {[holds_centre [lindex $tiles $index] $rect]} {
            set body [net_of $index]
            break
        }
    }

    # Name an untapped p-well part after its region, which joins all its parts
    if {$body eq "" || [generated $body]} {
        set body [region_net $well]
    }
    return $body
}

# N-well under the centre of a rectangle, -1 for none
proc facts::nwell_under {rect} {
    variable tiles
    foreach index [of_types nwell] {
        if {[holds_centre [lindex $tiles $index] $rect]} {
            return $index
        }
    }
    return -1
}

# Join tiles into pieces of connected geometry
proc facts::join_nets {} {
    variable layers
    variable tiles

    # Tiles on each layer
    set members [dict create]
    set index 0
    foreach tile $tiles {
        set type [lindex $tile 4]
        if {[dict exists $layers $type]} {
            foreach layer [dict get $layers $type] {
                dict lappend members $layer $index
            }
        }
        incr index
    }
    dict for {layer indices} $members {
        set labels [components [lmap index $indices {rect_of $index}]]
        foreach index $indices label $labels {
            join_pieces $index [lindex $indices $label]
        }
    }

    # Taps to wells, n-wells to deep n-wells
    foreach {upper lower} {{mvpsubdiff mvpsubdiffcont} pwell {mvnsubdiff mvnsubdiffcont} nwell nwell dnwell} {
        set highs [of_types $upper]
        foreach low [of_types $lower] {
            set low_rect [rect_of $low]
            foreach high $highs {
                if {[find_root $high] != [find_root $low] && [overlaps [rect_of $high] $low_rect]} {
                    join_pieces $high $low
                }
            }
        }
    }

    # Resistor ends to their mcon cuts
    # Magic saves these cuts inside the end's rectangle, where they share no edge with it,
    # and probing each end of a large net alone would take most of the run
    set cuts [lsort -integer -index 0 [lmap index [of_types viali] {list {*}[rect_of $index] $index}]]
    set starts [lmap cut $cuts {lindex $cut 0}]
    set widest [tcl::mathfunc::max 0 {*}[lmap cut $cuts {expr {[lindex $cut 2] - [lindex $cut 0]}}]]
    foreach index [of_types xpolycontact] {
        lassign [rect_of $index] x1 y1 x2 y2
        set position [lsearch -sorted -integer -bisect $starts [expr {$x2 - 1}]]
        while {$position >= 0 && [lindex $starts $position] > $x1 - $widest} {
            lassign [lindex $cuts $position] cx1 cy1 cx2 cy2 cut
            if {$cx2 > $x1 && $cy2 > $y1 && $cy1 < $y2} {
                join_pieces $index $cut
            }
            incr position -1
        }
    }
}

# Probe tile of each piece
# A piece is probed off its gates where it can be, because getnode names no unlabelled gate
proc facts::choose_probes {} {
    variable tiles
    variable probes
    variable names
    variable regions
    set probes [dict create]
    set index 0
    foreach tile $tiles {
        set root [find_root $index]
        if {![dict exists $probes $root]
                || ([lindex $tiles [dict get $probes $root] 4] in {mvpmos mvnmos}
                    && [lindex $tile 4] ni {mvpmos mvnmos})} {
            dict set probes $root $index
        }
        incr index
    }
    set names [dict create]
    set regions [dict create]
}

# Gate and deep n-well rectangles, each with one of its tiles
proc facts::find_regions {} {
    variable roles
    variable gates
    variable dnwells

    # Gates
    set gates {}
    foreach type {mvpmos mvnmos} {
        set entries [lmap index [of_types $type] {list {*}[rect_of $index] $index}]
        foreach region [rectangles $entries "$type gate"] {
            lappend gates [list {*}$region [lindex [dict get $roles $type] 1]]
        }
    }
    if {[llength [lsort -unique [components $gates]]] != [llength $gates]} {
        error "a PMOS gate touches an NMOS gate"
    }
    set gates [lsort -integer -index 1 [lsort -integer -index 0 $gates]]

    # Deep n-wells
    set entries [lmap index [of_types dnwell] {list {*}[rect_of $index] $index}]
    set dnwells [rectangles $entries "deep n-well"]
    set dnwells [lsort -integer -index 1 [lsort -integer -index 0 $dnwells]]
}
