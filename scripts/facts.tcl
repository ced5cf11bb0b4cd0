# Layout facts of signed-off cells
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval facts {
    # Planes whose every tile type must have a role below
    variable planes {dwell well active locali metal1 metal2 metal3 cap1 metal4 cap2 metal5}

    # Role of each tile type that the cells may hold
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

    # Conductors of the over records that a tile of each type carries
    variable conductors [dict create \
        mvpdiffc li1 mvndiffc li1 mvpsubdiffcont li1 mvnsubdiffcont li1 \
        polycont li1 xpolycontact li1 \
        locali li1 viali {li1 metal1} metal1 metal1 via1 {metal1 metal2} \
        metal2 metal2 via2 {metal2 metal3} metal3 metal3 via3 {metal3 metal4} \
        metal4 metal4 via4 {metal4 metal5} metal5 metal5 \
        mimcap mim mimcapcontact {mim metal4} mimcap2 mim mimcap2contact {mim metal5}]

    # Connected layers of each tile type: tiles of one layer that share an edge are one net
    # A resistor body joins nothing, so its two ends stay apart
    variable layers [dict create \
        mvpmos poly mvnmos poly poly poly polycont {poly li1} xpolycontact {poly li1} \
        mvpdiff pdiff mvpdiffc {pdiff li1} mvndiff ndiff mvndiffc {ndiff li1} \
        mvpsubdiff ptap mvpsubdiffcont {ptap li1} mvnsubdiff ntap mvnsubdiffcont {ntap li1} \
        nwell nwell pwell pwell dnwell dnwell \
        locali li1 viali {li1 metal1} metal1 metal1 via1 {metal1 metal2} \
        metal2 metal2 via2 {metal2 metal3} metal3 metal3 via3 {metal3 metal4} \
        metal4 metal4 via4 {metal4 metal5} metal5 metal5 \
        mimcap mim mimcapcontact {mim metal4} mimcap2 mim2 mimcap2contact {mim2 metal5}]

    variable usage "usage: CELLS='CELL ...' \[FACTS_GDS=folder\] \[FACTS_OUT=folder under build\] magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/facts.tcl (reads FACTS_GDS/CELL.gds, build/gds by default, and writes FACTS_OUT/CELL.facts, build/facts by default)"
}

# Plane of every tile type name and alias of the loaded technology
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

# Walk the GDS records: a header first, the cell's structure, the library end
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

# Read the paint of a saved cell: type to list of rectangles in internal units
# Magic writes a cell in lambda, scaled by its magscale line, so every coordinate is multiplied back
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
        if {$section in {"" checkpaint labels properties end error_p error_s error_ps}} {
            continue
        }
        if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] != 4
                || $line ne "rect $x1 $y1 $x2 $y2" || $x1 >= $x2 || $y1 >= $y2} {
            error "$path line $number is not a rectangle of $section: '$line'"
        }
        dict lappend paint $section [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
    }
    return $paint
}

proc facts::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Test whether the rectangle holds the centre of another, on doubled coordinates
proc facts::holds_centre {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner x1 y1 x2 y2
    set cx [expr {$x1 + $x2}]
    set cy [expr {$y1 + $y2}]
    return [expr {2 * $ox1 <= $cx && $cx <= 2 * $ox2 && 2 * $oy1 <= $cy && $cy <= 2 * $oy2}]
}

proc facts::find_root {arrayname index} {
    upvar 1 $arrayname parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Join two groups under the lower index, so a group's root is its first member
proc facts::join_groups {arrayname a b} {
    upvar 1 $arrayname parent
    set a [find_root parent $a]
    set b [find_root parent $b]
    if {$a != $b} {
        set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
    }
}

# Label each rectangle with a representative of its group; shared edges of positive length join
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

    # Join runs of rectangles along one y span that continue or overlap each other
    # Magic writes a stacked contact as one rectangle of each contact type, so overlaps occur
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

    # Sweep each edge line: the spans on one side are disjoint, so walk both sides in order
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

# Join tiles stacked with one x span, then refuse regions that are not rectangles
# Each entry is x1 y1 x2 y2 and a tile index, which the result keeps from its lowest tile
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

# Net of the paint of one type at the lower left corner of a tile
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

# Net of a tile, probed in Magic once for each group of joined tiles
proc facts::net_of {index} {
    upvar 1 parent parent tiles tiles names names probes probes
    set root [find_root parent $index]
    if {![dict exists $names $root]} {
        lassign [lindex $tiles [dict get $probes $root]] x1 y1 x2 y2 type
        dict set names $root [node $type [list $x1 $y1 $x2 $y2]]
    }
    return [dict get $names $root]
}

proc facts::of_types {bytype types} {
    set indices {}
    foreach type $types {
        if {[dict exists $bytype $type]} {
            lappend indices {*}[dict get $bytype $type]
        }
    }
    return $indices
}

# Index of the deep n-well that a rectangle overlaps, -1 for none
proc facts::dnwell_of {dnwells rect} {
    set index 0
    foreach well $dnwells {
        if {[overlaps $well $rect]} {
            return $index
        }
        incr index
    }
    return -1
}

# Net of a p-well region, -1 for the substrate, from its p-taps and p-wells
# Returns the net, or the word ambiguous and the reason
proc facts::region_net {region} {
    upvar 1 parent parent tiles tiles names names probes probes bytype bytype dnwells dnwells regions regions
    if {[dict exists $regions $region]} {
        return [dict get $regions $region]
    }
    set roots {}
    foreach index [of_types $bytype {mvpsubdiff mvpsubdiffcont pwell}] {
        if {[dnwell_of $dnwells [lrange [lindex $tiles $index] 0 3]] == $region} {
            dict set roots [find_root parent $index] 1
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

# Body net of a rectangle outside every n-well: the p-well under its centre, or its region's net
# Returns the net, or the word ambiguous and the reason
proc facts::pwell_body {rect well} {
    upvar 1 parent parent tiles tiles names names probes probes bytype bytype dnwells dnwells regions regions pwells pwells
    set body ""
    foreach index $pwells {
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

proc facts::scaled {rect scale} {
    return [lmap value [lrange $rect 0 3] {expr {$value * $scale}}]
}

# Tiles whose edge lies on each side of a rectangle: indices, length shared and side length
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

# Current axis from the sides that carry diffusion or contact: axis, ends, length and width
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

proc facts::describe {cell gdsdir outdir} {
    variable planes
    variable roles
    variable conductors
    variable layers
    variable tech_planes

    # Load the signed-off GDS
    set gds [file join $gdsdir $cell.gds]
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

    # Save the paint and read its tiles back
    set work [file join $outdir work]
    file mkdir $work
    cellname filepath $cell $work
    save
    set magfile [file join $work $cell.mag]
    if {![file isfile $magfile]} {
        error "Magic did not save $magfile"
    }
    set paint [read_mag $magfile]
    file delete $magfile

    # Check every tile type and list the tiles as x1 y1 x2 y2 type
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
    set bytype [dict create]
    set members [dict create]
    array set parent {}
    set index 0
    foreach tile $tiles {
        set parent($index) $index
        set type [lindex $tile 4]
        dict lappend bytype $type $index
        if {[dict exists $layers $type]} {
            foreach layer [dict get $layers $type] {
                dict lappend members $layer $index
            }
        }
        incr index
    }

    # Nets: tiles of one layer that share an edge; a contact is on both its layers
    dict for {layer indices} $members {
        set labels [components [lmap index $indices {lrange [lindex $tiles $index] 0 3}]]
        foreach index $indices label $labels {
            join_groups parent $index [lindex $indices $label]
        }
    }

    # Join taps to the wells under them and n-wells to deep n-wells
    foreach {upper lower} {{mvpsubdiff mvpsubdiffcont} pwell {mvnsubdiff mvnsubdiffcont} nwell nwell dnwell} {
        set highs [of_types $bytype $upper]
        foreach low [of_types $bytype $lower] {
            set low_rect [lrange [lindex $tiles $low] 0 3]
            foreach high $highs {
                if {[find_root parent $high] != [find_root parent $low]
                        && [overlaps [lrange [lindex $tiles $high] 0 3] $low_rect]} {
                    join_groups parent $high $low
                }
            }
        }
    }

    # Join each resistor end to the mcon cuts on it
    # Magic writes those stacked contacts as cuts inside the end's rectangle, which share no edge with it,
    # and probing every end of a large net on its own would take most of the run
    set cuts [lsort -integer -index 0 [lmap index [of_types $bytype viali] {list {*}[lrange [lindex $tiles $index] 0 3] $index}]]
    set starts [lmap cut $cuts {lindex $cut 0}]
    set widest [tcl::mathfunc::max 0 {*}[lmap cut $cuts {expr {[lindex $cut 2] - [lindex $cut 0]}}]]
    foreach index [of_types $bytype xpolycontact] {
        lassign [lindex $tiles $index] x1 y1 x2 y2
        set position [lsearch -sorted -integer -bisect $starts [expr {$x2 - 1}]]
        while {$position >= 0 && [lindex $starts $position] > $x1 - $widest} {
            lassign [lindex $cuts $position] cx1 cy1 cx2 cy2 cut
            if {$cx2 > $x1 && $cy2 > $y1 && $cy1 < $y2} {
                join_groups parent $index $cut
            }
            incr position -1
        }
    }
    set names [dict create]
    set regions [dict create]

    # Probe each net on a tile other than a gate where it has one, because getnode names no unlabelled gate
    set probes [dict create]
    set index 0
    foreach tile $tiles {
        set root [find_root parent $index]
        if {![dict exists $probes $root]
                || ([lindex $tiles [dict get $probes $root] 4] in {mvpmos mvnmos}
                    && [lindex $tile 4] ni {mvpmos mvnmos})} {
            dict set probes $root $index
        }
        incr index
    }

    # Gate and deep n-well regions as rectangles, each with one of its tiles
    set gates {}
    foreach type {mvpmos mvnmos} {
        set entries [lmap index [of_types $bytype $type] {list {*}[lrange [lindex $tiles $index] 0 3] $index}]
        foreach region [rectangles $entries "$type gate"] {
            lappend gates [list {*}$region [lindex [dict get $roles $type] 1]]
        }
    }
    if {[llength [lsort -unique [components $gates]]] != [llength $gates]} {
        error "a PMOS gate touches an NMOS gate"
    }
    set gates [lsort -integer -index 1 [lsort -integer -index 0 $gates]]
    set entries [lmap index [of_types $bytype dnwell] {list {*}[lrange [lindex $tiles $index] 0 3] $index}]
    set dnwells [rectangles $entries "deep n-well"]
    set dnwells [lsort -integer -index 1 [lsort -integer -index 0 $dnwells]]

    # Diffusion edges of each polarity, to find what lies beside a gate
    set edges [dict create]
    foreach polarity {p n} types {{mvpdiff mvpdiffc} {mvndiff mvndiffc}} {
        foreach index [of_types $bytype $types] {
            lassign [lindex $tiles $index] x1 y1 x2 y2
            dict lappend edges $polarity,left,$x1 $index
            dict lappend edges $polarity,right,$x2 $index
            dict lappend edges $polarity,below,$y1 $index
            dict lappend edges $polarity,above,$y2 $index
        }
    }
    set nwells [of_types $bytype nwell]
    set pwells [of_types $bytype pwell]

    # Gates
    set gate_lines {}
    set number 0
    foreach gate $gates {
        incr number
        lassign $gate x1 y1 x2 y2 tile polarity
        set rect [list $x1 $y1 $x2 $y2]
        set id g$number

        # Diffusion on each side: left of the gate is the right edge of a tile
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
        set nwell -1
        foreach index $nwells {
            if {[holds_centre [lindex $tiles $index] $rect]} {
                set nwell $index
                break
            }
        }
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
            set well [dnwell_of $dnwells $rect]
            set region [expr {$well < 0 ? "substrate" : "dnpwell"}]
            set body [pwell_body $rect $well]
            if {[llength $body] != 1} {
                error "NMOS gate $id at [scaled $rect $scale] has no body net: its [expr {$well < 0 ? "substrate" : "deep n-well"}] [lindex $body 1]"
            }
        }
        lappend gate_lines [format "gate %s rect %d %d %d %d type %s axis %s w %d l %d gate %s body %s region %s left %s right %s" \
            $id {*}[scaled $rect $scale] $polarity $axis $width $length $gate_net $body $region {*}$end_nets]
    }

    # Taps, from the bottom row up
    set taps {}
    foreach index [of_types $bytype {mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont}] {
        lappend taps [list {*}[lrange [lindex $tiles $index] 0 3] $index]
    }
    set taps [lsort -integer -index 1 [lsort -integer -index 0 $taps]]
    set tap_lines {}
    set number 0
    foreach tap $taps {
        incr number
        set index [lindex $tap 4]
        set rect [lrange $tap 0 3]
        lassign [dict get $roles [lindex $tiles $index 4]] - kind contact
        set well [dnwell_of $dnwells $rect]
        if {$kind eq "ptap"} {
            set region [expr {$well < 0 ? "substrate" : "dnpwell"}]
        } else {
            set region [expr {$well < 0 ? "nwell" : "dnring"}]
        }
        lappend tap_lines [format "tap t%d rect %d %d %d %d kind %s contact %d region %s net %s" \
            $number {*}[scaled $rect $scale] $kind $contact $region [net_of $index]]
    }

    # Deep n-wells
    set dnwell_lines {}
    set number 0
    foreach well $dnwells {
        set pwell [region_net $number]
        incr number
        if {[llength $pwell] != 1} {
            error "the p-well of deep n-well d$number at [scaled $well $scale] [lindex $pwell 1]"
        }
        lappend dnwell_lines [format "dnwell d%d rect %d %d %d %d ring %s pwell %s" \
            $number {*}[scaled $well $scale] [net_of [lindex $well 4]] $pwell]
    }

    # Shapes over gates, tested row by row: a row holds the gates of one y span
    set over_lines {}
    set number 0
    set rows [dict create]
    set gate_number 0
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        incr gate_number
        dict lappend rows "$y1 $y2" $x1 $x2 $gate_number
    }
    foreach index [of_types $bytype [dict keys $conductors]] {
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
                    lappend over_lines [format "over o%d layer %s rect %d %d %d %d gate g%d" \
                        $number $layer {*}[scaled [list $x1 $y1 $x2 $y2] $scale] $gate_number]
                }
            }
        }
    }

    # Refuse the second MiM plate, which no record describes
    set second [of_types $bytype {mimcap2 mimcap2contact}]
    if {[llength $second]} {
        error "a mimcap2 shape at [scaled [lindex $tiles [lindex $second 0]] $scale] is a unit of sky130_fd_pr__cap_mim_m3_2, which the facts do not describe"
    }

    # MiM units: joined mimcap and mimcapcontact tiles, whose areas fill the bounding box of a rectangle
    # Both types lie in one plane, so their tiles never overlap
    set indices [of_types $bytype {mimcap mimcapcontact}]
    set groups [dict create]
    foreach index $indices label [components [lmap index $indices {lrange [lindex $tiles $index] 0 3}]] {
        dict lappend groups [lindex $indices $label] $index
    }
    set units {}
    dict for {first group} $groups {
        set rects [lmap index $group {lrange [lindex $tiles $index] 0 3}]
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

    # Bottom plate: the metal3 under the unit, on one net
    # Magic reads a mimcap only where CAPM lies over MET3, so metal3 covers every unit
    set plates [of_types $bytype {metal3 via2 via3}]
    set mim_lines {}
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
        lappend mim_lines [format "mim m%d rect %d %d %d %d top %s bottom %s" \
            $number {*}[scaled $rect $scale] [net_of [lindex $unit 4]] [lindex $bottoms 0]]
    }

    # Resistor bodies, each a rectangle of xpolyres
    set entries [lmap index [of_types $bytype xpolyres] {list {*}[lrange [lindex $tiles $index] 0 3] $index}]
    set bodies [rectangles $entries "resistor body"]
    set bodies [lsort -integer -index 1 [lsort -integer -index 0 $bodies]]
    set terminals [dict create]
    foreach index [of_types $bytype xpolycontact] {
        lassign [lindex $tiles $index] x1 y1 x2 y2
        dict lappend terminals left,$x1 $index
        dict lappend terminals right,$x2 $index
        dict lappend terminals below,$y1 $index
        dict lappend terminals above,$y2 $index
    }

    # Resistors: the contacted ends on two opposite sides, each across the whole body
    set end_names {left left right right below lower above upper}
    set res_lines {}
    set number 0
    foreach body $bodies {
        incr number
        lassign $body x1 y1 x2 y2 tile
        set rect [list $x1 $y1 $x2 $y2]
        set id r$number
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

        # Body: the n-well under the centre, else the p-well or the region's net
        set body ""
        foreach index $nwells {
            if {[holds_centre [lindex $tiles $index] $rect]} {
                set body [net_of $index]
                break
            }
        }
        if {$body eq ""} {
            set well [dnwell_of $dnwells $rect]
            set body [pwell_body $rect $well]
            if {[llength $body] != 1} {
                error "resistor $id at [scaled $rect $scale] has no body net: its [expr {$well < 0 ? "substrate" : "deep n-well"}] [lindex $body 1]"
            }
        }
        lappend res_lines [format "res %s rect %d %d %d %d axis %s w %d l %d left %s right %s body %s" \
            $id {*}[scaled $rect $scale] $axis $width $length {*}$end_nets $body]
    }

    # Write under a temporary name, then rename
    set part [file join $outdir $cell.facts.part]
    set channel [open $part w]
    # Name the layout relative to the project, so that facts do not depend on the checkout
    set source $gds
    if {[string first $::root/ $gds] == 0} {
        set source [string range $gds [string length $::root/] end]
    }
    puts $channel "# generated by scripts/facts.tcl from $source"
    puts $channel "cell $cell"
    foreach line [concat $gate_lines $tap_lines $dnwell_lines $over_lines $mim_lines $res_lines] {
        puts $channel $line
    }
    set counts [list [llength $gate_lines] [llength $tap_lines] [llength $dnwell_lines] [llength $over_lines] \
        [llength $mim_lines] [llength $res_lines]]
    puts $channel [format "end gates %d taps %d dnwells %d overs %d mims %d resistors %d" {*}$counts]
    close $channel
    file rename -force $part [file join $outdir $cell.facts]
    return $counts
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
