# Layout facts of signed-off cells
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval facts {
    # Planes that the facts read
    variable planes {dwell well active locali metal1 metal2 metal3 cap1 metal4 cap2 metal5}

    # Role of each tile type
    variable roles [dict create \
        mvpmos {gate p} mvnmos {gate n} \
        mvpdiff {diffusion p} mvpdiffc {diffusion p} \
        mvndiff {diffusion n} mvndiffc {diffusion n} \
        mvpsubdiff {tap ptap 0} mvpsubdiffcont {tap ptap 1} \
        mvnsubdiff {tap ntap 0} mvnsubdiffcont {tap ntap 1} \
        nwell {well} pwell {well} dnwell {dnwell} \
        poly {poly} polycont {poly} xpolyres {resistor} xpolycontact {resistor} \
        locali {wire} viali {wire} metal1 {wire} via1 {wire} metal2 {wire} via2 {wire} \
        metal3 {wire} via3 {wire} metal4 {wire} via4 {wire} metal5 {wire} \
        mimcap {wire} mimcapcontact {wire} mimcap2 {wire} mimcap2contact {wire}]

    # Over record layers of each type
    variable conductors [dict create \
        mvpdiffc li1 mvndiffc li1 mvpsubdiffcont li1 mvnsubdiffcont li1 \
        polycont li1 xpolycontact li1 \
        locali li1 viali {li1 metal1} metal1 metal1 via1 {metal1 metal2} \
        metal2 metal2 via2 {metal2 metal3} metal3 metal3 via3 {metal3 metal4} \
        metal4 metal4 via4 {metal4 metal5} metal5 metal5 \
        mimcap mim mimcapcontact {mim metal4} mimcap2 mim mimcap2contact {mim metal5}]

    # Connected layers of each type
    # A resistor body is on no layer, so its two ends stay apart
    variable layers [dict create \
        mvpmos poly mvnmos poly poly poly polycont {poly li1} xpolycontact {poly li1} \
        mvpdiff pdiff mvpdiffc {pdiff li1} mvndiff ndiff mvndiffc {ndiff li1} \
        mvpsubdiff ptap mvpsubdiffcont {ptap li1} mvnsubdiff ntap mvnsubdiffcont {ntap li1} \
        nwell nwell pwell pwell dnwell dnwell \
        locali li1 viali {li1 metal1} metal1 metal1 via1 {metal1 metal2} \
        metal2 metal2 via2 {metal2 metal3} metal3 metal3 via3 {metal3 metal4} \
        metal4 metal4 via4 {metal4 metal5} metal5 metal5 \
        mimcap mim mimcapcontact {mim metal4} mimcap2 mim2 mimcap2contact {mim2 metal5}]

    # Tap and well types of the p-well regions
    variable pbody {mvpsubdiff mvpsubdiffcont pwell}

    variable usage "usage: CELLS='CELL ...' \[FACTS_GDS=folder\] \[FACTS_OUT=folder under build\] magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/facts.tcl (reads FACTS_GDS/CELL.gds, build/gds by default, and writes FACTS_OUT/CELL.facts, build/facts by default)"

    # Cell being described
    # Its steps set these in order, and clear_cell removes them before the next cell
    variable cell_state {scale tiles bytype parent labels probes names regions bodies gates dnwells}
}

# Plane of each tile type and alias
proc facts::tech_planes {} {
    set path [tech filename]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set planes [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$inside} {
            set inside [expr {$line eq "types"}]
            continue
        }
        if {$line eq "end"} {
            break
        }
        lassign [string trimleft $line -] plane names
        foreach name [split $names ,] {
            dict set planes $name $plane
        }
    }
    if {[dict size $planes] == 0} {
        error "no types section in the technology file $path"
    }
    return $planes
}

# Check the GDS record stream
proc facts::check_gds {path cell} {
    if {![file isfile $path]} {
        error "no GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set found 0
    while {1} {
        if {$offset + 4 > $size} {
            error "$path is truncated at byte $offset, before its library end record"
        }
        binary scan $data @${offset}Sucu length type
        if {$offset == 0 && ($type != 0 || $length != 6)} {
            error "$path does not begin with a GDS header record"
        }
        if {$length < 4 || $length % 2} {
            error "$path has a garbled record at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path is truncated in the record at byte $offset"
        }
        if {$type == 6} {
            set name [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
            if {[string trimright $name "\0"] eq $cell} {
                set found 1
            }
        }
        incr offset $length
        if {$type == 4} {
            break
        }
    }

    # Allow the zero padding that fills the last block
    if {[string trimright [string range $data $offset end] "\0"] ne ""} {
        error "$path holds data after its library end record"
    }
    if {!$found} {
        error "$path holds no structure named $cell"
    }
}

# Paint and labels of a saved cell in internal units
# Magic saves coordinates in lambda scaled by the magscale line, so each one is multiplied back
proc facts::read_mag {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }
    lassign [tech lambda] lambda_low lambda_high
    set magscale {1 1}
    foreach line [lrange $lines 0 5] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set magscale [list $numerator $denominator]
        }
    }
    set numerator [expr {$lambda_high * [lindex $magscale 0]}]
    set denominator [expr {$lambda_low * [lindex $magscale 1]}]
    if {$numerator % $denominator} {
        error "$path uses magscale $magscale, finer than the internal unit"
    }
    set factor [expr {$numerator / $denominator}]
    set paint [dict create]
    set labels {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        if {[string match "<< * >>" $line]} {
            set section [string range $line 3 end-3]
            continue
        }
        if {[string match "use *" $line]} {
            error "$path holds subcells, which the facts do not read"
        }
        if {$section eq "labels"} {
            set label [read_label $line $factor]
            if {$label eq ""} {
                error "$path line $number is not a label with a one-word name: '$line'"
            }
            if {$label ne "port"} {
                lappend labels $label
            }
            continue
        }
        if {$section in {"" checkpaint properties end error_p error_s error_ps}} {
            continue
        }
        if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] != 4
                || $line ne "rect $x1 $y1 $x2 $y2" || $x1 >= $x2 || $y1 >= $y2} {
            error "$path line $number is not a rectangle of $section: '$line'"
        }
        dict lappend paint $section [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
    }
    return [list $paint $labels]
}

# Text, type and rectangle of one saved label line, the word port for a port line, empty when garbled
# A label's rectangle may be a line or a point
proc facts::read_label {line factor} {
    if {[regexp {^port \d+( \S+)*$} $line]} {
        return port
    }
    set head {(\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+}
    set font {\S+ -?\d+ -?\d+ -?\d+ -?\d+}
    set word {([^\s{}"\\]+)$}
    if {![regexp "^rlabel $head $word" $line -> type x1 y1 x2 y2 text]
            && ![regexp "^flabel $head $font $word" $line -> type x1 y1 x2 y2 text]} {
        return ""
    }
    if {$x1 > $x2 || $y1 > $y2} {
        return ""
    }
    return [list $text $type {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]]
}

proc facts::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Test for the centre of inner within outer, on doubled coordinates
proc facts::holds_centre {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner x1 y1 x2 y2
    set cx [expr {$x1 + $x2}]
    set cy [expr {$y1 + $y2}]
    return [expr {2 * $ox1 <= $cx && $cx <= 2 * $ox2 && 2 * $oy1 <= $cy && $cy <= 2 * $oy2}]
}

# Group rectangles by shared edges
# Each rectangle is labelled with the index of its group's first rectangle
proc facts::components {rects} {
    array set parent {}
    set rows {}
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set parent($index) $index
        lappend rows [list $y1 $y2 $x1 $x2 $index]
        incr index
    }

    # Runs along one y span
    # Magic saves a stacked contact as one rectangle of each contact type, so runs may overlap
    set runs {}
    set previous {}
    foreach row [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $rows]]] {
        lassign $row y1 y2 x1 x2 index
        if {[llength $previous]} {
            lassign $previous py1 py2 px1 px2 first
            if {$py1 == $y1 && $py2 == $y2 && $x1 <= $px2} {
                set parent($index) $first
                set previous [list $y1 $y2 $px1 [expr {max($px2, $x2)}] $first]
                continue
            }
            lappend runs $previous
        }
        set previous $row
    }
    if {[llength $previous]} {
        lappend runs $previous
    }
    array set ends {}
    array set starts {}
    foreach run $runs {
        lassign $run y1 y2 x1 x2 index
        lappend ends(v$x2) [list $y1 $y2 $index]
        lappend starts(v$x1) [list $y1 $y2 $index]
        lappend ends(h$y2) [list $x1 $x2 $index]
        lappend starts(h$y1) [list $x1 $x2 $index]
    }

    # Sweep each edge line
    # The spans on one side of a line are disjoint, so both sides are walked in order as in a merge
    foreach key [array names ends] {
        if {![info exists starts($key)]} {
            continue
        }
        set first [lsort -integer -index 0 $ends($key)]
        set second [lsort -integer -index 0 $starts($key)]
        set i 0
        set j 0
        set first_count [llength $first]
        set second_count [llength $second]
        while {$i < $first_count && $j < $second_count} {
            lassign [lindex $first $i] a1 a2 a
            lassign [lindex $second $j] b1 b2 b
            if {min($a2, $b2) > max($a1, $b1)} {
                # Find both roots inline, halving the paths, because this loop dominates the run time
                while {$parent($a) != $a} {
                    set a [set parent($a) $parent($parent($a))]
                }
                while {$parent($b) != $b} {
                    set b [set parent($b) $parent($parent($b))]
                }
                if {$a < $b} {
                    set parent($b) $a
                } elseif {$b < $a} {
                    set parent($a) $b
                }
            }
            if {$a2 < $b2} {
                incr i
            } else {
                incr j
            }
        }
    }
    set labels {}
    for {set index 0} {$index < [llength $rects]} {incr index} {
        set root $index
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        lappend labels $root
    }
    return $labels
}

# Rectangular regions of stacked tiles
# Each entry is x1 y1 x2 y2 and a tile index, and a region keeps the index of its lowest tile
proc facts::rectangles {entries what} {
    set sorted [lsort -integer -index 1 $entries]
    set sorted [lsort -integer -index 2 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    set merged {}
    foreach entry $sorted {
        lassign $entry x1 y1 x2 y2
        if {[llength $merged]} {
            lassign [lindex $merged end] px1 py1 px2 py2 tile
            if {$px1 == $x1 && $px2 == $x2 && $py2 == $y1} {
                lset merged end [list $x1 $py1 $x2 $y2 $tile]
                continue
            }
        }
        lappend merged $entry
    }
    set labels [components $merged]
    set index 0
    foreach label $labels {
        if {$label != $index} {
            error "a $what region at [lrange [lindex $merged $index] 0 3] is not a rectangle"
        }
        incr index
    }
    return $merged
}

proc facts::scaled {rect scale} {
    return [lmap value [lrange $rect 0 3] {expr {$value * $scale}}]
}

# Tiles on each side of a rectangle, with the length they share and the side's length
proc facts::side_tiles {edges prefix rect tiles} {
    lassign $rect x1 y1 x2 y2
    set sides [dict create]
    foreach {side key low high} [list left right,$x1 $y1 $y2 right left,$x2 $y1 $y2 \
            below above,$y1 $x1 $x2 above below,$y2 $x1 $x2] {
        set found {}
        set total 0
        if {[dict exists $edges $prefix$key]} {
            foreach index [dict get $edges $prefix$key] {
                lassign [lindex $tiles $index] tx1 ty1 tx2 ty2
                if {$side in {left right}} {
                    set span [expr {min($high, $ty2) - max($low, $ty1)}]
                } else {
                    set span [expr {min($high, $tx2) - max($low, $tx1)}]
                }
                if {$span > 0} {
                    lappend found $index
                    incr total $span
                }
            }
        }
        dict set sides $side [list $found $total [expr {$high - $low}]]
    }
    return $sides
}

# Current axis, ends, length and width from the touched sides
proc facts::current_axis {has rect scale} {
    lassign $rect x1 y1 x2 y2
    if {[dict get $has left] && [dict get $has right] && ![dict get $has below] && ![dict get $has above]} {
        return [list x {left right} [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
    }
    if {[dict get $has below] && [dict get $has above] && ![dict get $has left] && ![dict get $has right]} {
        return [list y {below above} [expr {($y2 - $y1) * $scale}] [expr {($x2 - $x1) * $scale}]]
    }
    return ""
}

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

# Forget the previous cell
proc facts::clear_cell {} {
    variable cell_state
    foreach name $cell_state {
        unset -nocomplain [namespace current]::$name
    }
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

# Load the signed-off GDS
proc facts::load_gds {gds cell} {
    variable scale
    check_gds $gds $cell
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "$gds did not load a cell $cell"
    }
    load $cell
    if {[llength [cellname list children $cell]]} {
        error "$cell holds subcells, which the facts do not read"
    }
    set step [expr {[cif scale out] * 1000.0}]
    set scale [expr {round($step)}]
    if {$scale < 1 || abs($step - $scale) > 1e-3} {
        error "internal unit of $step nm is not a whole number of nm"
    }
}

# Save the paint and read its tiles back as x1 y1 x2 y2 type
proc facts::read_tiles {cell outdir} {
    variable planes
    variable roles
    variable tech_planes
    variable layers
    variable scale
    variable tiles
    variable bytype
    variable parent
    variable labels

    # Saved paint
    set work [file join $outdir work]
    file mkdir $work
    cellname filepath $cell $work
    save
    set magfile [file join $work $cell.mag]
    if {![file isfile $magfile]} {
        error "Magic did not save $magfile"
    }
    lassign [read_mag $magfile] paint saved_labels
    file delete $magfile

    # Tiles of known types
    set tiles {}
    dict for {type rects} $paint {
        if {![dict exists $tech_planes $type]} {
            error "tile type $type is not in the technology"
        }
        set plane [dict get $tech_planes $type]
        if {$plane ni $planes} {
            continue
        }
        if {![dict exists $roles $type]} {
            error "unknown tile type $type in plane $plane"
        }
        foreach rect $rects {
            lappend tiles [list {*}$rect $type]
        }
    }

    # Labels on the planes read, as text, type and rectangle
    set labels {}
    foreach label $saved_labels {
        lassign $label text type
        if {![dict exists $tech_planes $type]} {
            error "label $text is on type $type, which is not in the technology"
        }
        if {[dict get $tech_planes $type] ni $planes} {
            continue
        }
        if {![dict exists $layers $type]} {
            error "label $text on $type at [scaled [lrange $label 2 5] $scale] is on a type that no layer joins"
        }
        lappend labels $label
    }

    # Tiles by type, each its own piece
    set bytype [dict create]
    array set parent {}
    set index 0
    foreach tile $tiles {
        set parent($index) $index
        dict lappend bytype [lindex $tile 4] $index
        incr index
    }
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

# Write under a temporary name, then rename
proc facts::write_facts {cell gds outdir records} {
    set part [file join $outdir $cell.facts.part]
    set channel [open $part w]

    # Name the layout relative to the project, so that facts do not depend on the checkout
    set source $gds
    if {[string first $::root/ $gds] == 0} {
        set source [string range $gds [string length $::root/] end]
    }
    puts $channel "# generated by scripts/facts.tcl from $source"
    puts $channel "cell $cell"
    foreach lines $records {
        foreach line $lines {
            puts $channel $line
        }
    }
    set counts [lmap lines $records {llength $lines}]
    puts $channel [format "end gates %d taps %d dnwells %d overs %d mims %d resistors %d" {*}$counts]
    close $channel
    file rename -force $part [file join $outdir $cell.facts]
    return $counts
}

proc facts::describe {cell gdsdir outdir} {
    clear_cell

    # Tiles and pieces
    set gds [file join $gdsdir $cell.gds]
    load_gds $gds $cell
    read_tiles $cell $outdir
    join_nets
    choose_probes
    find_regions

    # Records in file order
    set records [list [gate_records] [tap_records] [dnwell_records] [over_records] [mim_records] [res_records]]

    # One net per conductor, one conductor per net
    check_labels
    check_pieces

    # Output
    return [write_facts $cell $gds $outdir $records]
}

proc facts::main {root} {
    variable usage
    variable tech_planes

    # Cells and folders from the environment
    set cells [expr {[info exists ::env(CELLS)] ? [string trim $::env(CELLS)] : ""}]
    if {$cells eq "" || [catch {llength $cells}]} {
        puts "facts: $usage"
        return 2
    }
    set gdsdir [file join $root build gds]
    if {[info exists ::env(FACTS_GDS)] && $::env(FACTS_GDS) ne ""} {
        set gdsdir [file normalize [file join $root $::env(FACTS_GDS)]]
    }
    set outdir [file join $root build facts]
    if {[info exists ::env(FACTS_OUT)] && $::env(FACTS_OUT) ne ""} {
        set outdir [file normalize [file join $root $::env(FACTS_OUT)]]
    }
    set build [file join $root build]/
    if {[string range $outdir/ 0 [string length $build]-1] ne $build || $outdir eq [file join $root build]} {
        puts "facts: output folder $outdir is not under [file join $root build]"
        puts "facts: $usage"
        return 2
    }
    set cells [lsort -unique $cells]
    set garbled [lsearch -all -inline -not -regexp $cells {^[A-Za-z][A-Za-z0-9_]*$}]
    set cells [lsearch -all -inline -regexp $cells {^[A-Za-z][A-Za-z0-9_]*$}]

    # Remove stale facts before anything can fail
    file mkdir $outdir
    foreach cell $cells {
        file delete [file join $outdir $cell.facts] [file join $outdir $cell.facts.part]
    }
    if {[llength $garbled]} {
        puts "facts: cell names [join $garbled {, }] are not names of letters, digits and underscores"
        return 2
    }

    drc off
    set tech_planes [tech_planes]
    set failed 0
    foreach cell $cells {
        puts "facts: $cell"
        if {[catch {describe $cell $gdsdir $outdir} result]} {
            puts "facts: $cell FAILED: $result"
            file delete [file join $outdir $cell.facts] [file join $outdir $cell.facts.part]
            incr failed
        } else {
            puts [format "facts: %s gates %d taps %d dnwells %d overs %d mims %d resistors %d" $cell {*}$result]
        }
    }
    file delete -force [file join $outdir work]
    if {$failed} {
        puts "facts: $failed of [llength $cells] cells failed"
        return 1
    }
    puts "facts: done"
    return 0
}

if {[catch {facts::main $root} status]} {
    puts "facts: FAILED: $status"
    set status 1
}
exit $status
