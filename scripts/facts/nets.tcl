# Label and net checks

# Conductor of each piece that holds a p-tap or p-well
# Pieces on the p-taps and p-wells of one region are one conductor, because Magic's extraction
# holds the substrate, and the p-well of each deep n-well, as one conductor
proc facts::body_conductors {} {
    variable bodies
    variable pbody
    if {[info exists bodies]} {
        return $bodies
    }

    # Regions of each piece
    set touched [dict create]
    foreach index [of_types $pbody] {
        dict set touched [find_root $index] [dnwell_of [rect_of $index]] 1
    }

    # Join the regions that one piece touches, each taking the least region it reaches
    set group [dict create]
    dict for {root regions} $touched {
        foreach region [dict keys $regions] {
            dict set group $region $region
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        dict for {root regions} $touched {
            set key [tcl::mathfunc::min {*}[lmap region [dict keys $regions] {dict get $group $region}]]
            foreach region [dict keys $regions] {
                if {[dict get $group $region] != $key} {
                    dict set group $region $key
                    set changed 1
                }
            }
        }
    }
    set bodies [dict create]
    dict for {root regions} $touched {
        dict set bodies $root region[dict get $group [lindex [dict keys $regions] 0]]
    }
    return $bodies
}

proc facts::conductor_of {root} {
    set bodies [body_conductors]
    if {[dict exists $bodies $root]} {
        return [dict get $bodies $root]
    }
    return $root
}

# Bounding box of each conductor, from a dict of piece roots and their conductors
proc facts::conductor_boxes {conductors} {
    variable tiles
    set boxes [dict create]
    set index 0
    foreach tile $tiles {
        set root [find_root $index]
        incr index
        if {![dict exists $conductors $root]} {
            continue
        }
        set conductor [dict get $conductors $root]
        lassign $tile x1 y1 x2 y2
        if {[dict exists $boxes $conductor]} {
            lassign [dict get $boxes $conductor] bx1 by1 bx2 by2
            set x1 [expr {min($x1, $bx1)}]
            set y1 [expr {min($y1, $by1)}]
            set x2 [expr {max($x2, $bx2)}]
            set y2 [expr {max($y2, $by2)}]
        }
        dict set boxes $conductor [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# Refuse a piece of geometry under labels of two names
# A label lies on every piece of its layer that its rectangle meets, edges included, because
# Magic attaches a label to paint that only touches it
proc facts::check_labels {} {
    variable labels
    variable layers
    variable tiles
    variable scale

    # Tile types on each layer
    set layer_types [dict create]
    dict for {type type_layers} $layers {
        foreach layer $type_layers {
            dict lappend layer_types $layer $type
        }
    }

    # Piece under each label
    set carried [dict create]
    foreach label $labels {
        lassign $label text type x1 y1 x2 y2
        set types [lsort -unique [concat {*}[lmap layer [dict get $layers $type] {dict get $layer_types $layer}]]]
        set roots [dict create]
        foreach index [of_types $types] {
            lassign [lindex $tiles $index] tx1 ty1 tx2 ty2
            if {$tx1 <= $x2 && $x1 <= $tx2 && $ty1 <= $y2 && $y1 <= $ty2} {
                dict set roots [find_root $index] 1
            }
        }
        set place "label $text on $type at [scaled [list $x1 $y1 $x2 $y2] $scale]"
        if {[dict size $roots] == 0} {
            error "$place lies on no piece of geometry"
        }
        if {[dict size $roots] > 1} {
            error "$place lies on [dict size $roots] unjoined pieces of geometry"
        }
        dict set carried [lindex [dict keys $roots] 0] $text $place
    }

    # Names on each conductor
    set conductors [dict create]
    set named [dict create]
    dict for {root texts} $carried {
        set conductor [conductor_of $root]
        dict set conductors $root $conductor
        foreach text [dict keys $texts] {
            dict set named $conductor $text 1
        }
    }

    # Report the conductor of the least names among those with two or more
    set clashes {}
    dict for {conductor texts} $named {
        if {[dict size $texts] > 1} {
            lappend clashes [list [lsort [dict keys $texts]] $conductor]
        }
    }
    if {[llength $clashes]} {
        lassign [lindex [lsort -index 0 $clashes] 0] texts conductor
        set pieces [dict filter $conductors script {root key} {expr {$key eq $conductor}}]
        set box [dict get [conductor_boxes $pieces] $conductor]
        error "nets [join [lrange $texts 0 end-1] {, }] and [lindex $texts end] are on one piece of geometry, within [scaled $box $scale]"
    }

    # Check that Magic names each labelled piece by its label
    # Magic attaches a label by its own rule, so a piece that it names otherwise holds a label misplaced here
    dict for {root texts} $carried {
        set text [lindex [dict keys $texts] 0]
        set name [net_of $root]
        if {$name ne $text} {
            error "[dict get $texts $text] is on a piece that Magic names $name"
        }
    }
}

# Refuse a net name on pieces that nothing joins
proc facts::check_pieces {} {
    variable names
    variable scale

    # Names on more than one piece
    set pieces [dict create]
    dict for {root name} $names {
        dict lappend pieces $name $root
    }
    set shared [dict filter $pieces script {name roots} {expr {[llength $roots] > 1}}]
    if {[dict size $shared] == 0} {
        return
    }

    # Conductors of each shared name
    foreach name [lsort [dict keys $shared]] {
        set conductors [dict create]
        foreach root [dict get $shared $name] {
            dict set conductors $root [conductor_of $root]
        }
        if {[llength [lsort -unique [dict values $conductors]]] == 1} {
            continue
        }
        set boxes [dict values [conductor_boxes $conductors]]
        set boxes [lsort -integer -index 0 [lsort -integer -index 1 $boxes]]
        set places [lmap box $boxes {scaled $box $scale}]
        error "net $name is on [llength $places] unjoined pieces of geometry, within [join [lrange $places 0 end-1] {, }] and [lindex $places end]"
    }
}
