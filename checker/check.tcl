#!/usr/bin/env tclsh
# Arrolay layout checker

namespace eval checker {
    # Centroid limit in nm, one step of the 5 nm grid
    variable limit 5
    variable rules {centroid dummies orientation ring metal wells match}

    # Rule procs of transistor groups and of MiM and resistor groups
    variable rule_procs [dict create \
        gate    {centroid rule_centroid dummies rule_dummies orientation rule_orientation ring rule_ring
                 metal rule_metal wells rule_wells match rule_match} \
        passive {centroid rule_centroid dummies rule_passive_dummies orientation rule_passive_orientation
                 ring rule_ring metal rule_passive_metal wells rule_passive_wells match rule_match}]

    # Record templates: a word is literal, a slot begins with @
    variable facts_templates [dict create \
        cell   {@name} \
        gate   {@gid rect @int @int @int @int type @p|n axis @x|y w @int l @int
                gate @net body @net region @substrate|nwell|dnpwell left @net right @net} \
        tap    {@tid rect @int @int @int @int kind @ptap|ntap contact @0|1
                region @substrate|nwell|dnpwell|dnring net @net} \
        dnwell {@did rect @int @int @int @int ring @net pwell @net} \
        over   {@oid layer @li1|metal1|metal2|metal3|metal4|metal5|mim rect @int @int @int @int gate @ref} \
        mim    {@mid rect @int @int @int @int top @net bottom @net} \
        res    {@rid rect @int @int @int @int axis @x|y w @int l @int left @net right @net body @net} \
        end    {gates @int taps @int dnwells @int overs @int mims @int resistors @int}]
    variable facts_kinds [dict create gate gates tap taps dnwell dnwells over overs mim mims res resistors]
    variable match_templates [dict create \
        cell    {@name} \
        group   {@name type @p|n|mim|res} \
        member  {@name @name drain @net gate @net source @net} \
        ring    {@name @ptap|ntap @net} \
        well    {@name @net} \
        dummies {@name none} \
        ground  {@net} \
        dnwell  {@net @net}]

    # Regions of a tap of each kind, outside and inside a deep n-well
    variable tap_regions {ptap {substrate dnpwell} ntap {nwell dnring}}

    # Member forms by group type, with the names of their net fields
    variable member_forms [dict create \
        p   {{@name @name drain @net gate @net source @net} {drain gate source}} \
        n   {{@name @name drain @net gate @net source @net} {drain gate source}} \
        mim {{@name @name top @net bottom @net} {top bottom}} \
        res {{@name @name ends @net @net} {first second}}]
}

proc checker::unreadable {message} {
    return -code error -errorcode {CHECKER INPUT} $message
}

# Match the fields of one line against a template, return the slot values
proc checker::fields {template words} {
    if {[llength $words] != [llength $template]} {
        return -code error "[llength $words] fields after the keyword, expected [llength $template]"
    }
    set values {}
    foreach want $template word $words {
        if {[string index $want 0] ne "@"} {
            if {$word ne $want} {
                return -code error "'$word' where '$want' belongs"
            }
            continue
        }
        set slot [string range $want 1 end]
        switch -- $slot {
            int {
                if {![regexp {^-?[0-9]+$} $word]} {
                    return -code error "'$word' is not an integer"
                }
                # Read as decimal and exact: a leading zero is not octal, and a
                # long number must not wrap to a small one
                scan $word %lld word
            }
            gid - tid - did - oid - mid - rid {
                set prefix [string index $slot 0]
                if {![regexp "^${prefix}\[0-9\]+\$" $word]} {
                    return -code error "'$word' is not an ID of the form ${prefix}N"
                }
            }
            name - net - ref {
                if {[regexp {[{}"\\]} $word]} {
                    return -code error "'$word' holds a brace, quote or backslash"
                }
            }
            default {
                if {$word ni [split $slot |]} {
                    return -code error "'$word' is not one of [join [split $slot |] {, }]"
                }
            }
        }
        lappend values $word
    }
    return $values
}

# Read a file into a list of {number words} for every record line
proc checker::records {role path} {
    if {[catch {open $path r} channel]} {
        unreadable "$role file $path can't be read: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        unreadable "$role file $path can't be read: $text"
    }
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend lines [list $number [regexp -all -inline {\S+} $line]]
    }
    return $lines
}

# Check w and l against the rect: l runs along the axis, w across it
proc checker::drawn_size {keyword id rect axis w l where} {
    lassign $rect x1 y1 x2 y2
    set drawn [expr {$axis eq "x" ? [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]] \
        : [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]}]
    if {$drawn ne [list $w $l]} {
        unreadable "$where: $keyword $id has w $w l $l, its rect gives w [lindex $drawn 0] l [lindex $drawn 1]"
    }
}

proc checker::rect_of {x1 y1 x2 y2 where} {
    if {$x1 >= $x2 || $y1 >= $y2} {
        unreadable "$where: rect $x1 $y1 $x2 $y2 needs x1 < x2 and y1 < y2"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Facts file into a dict of cell, gates, taps, dnwells, overs, mims, resistors and nets
proc checker::read_facts {path} {
    variable facts_templates
    variable facts_kinds
    variable tap_regions
    set facts [dict create cell "" gates {} taps {} dnwells {} overs {} mims {} resistors {} nets {}]
    set ids {}
    set ended 0
    set first 1
    foreach record [records facts $path] {
        lassign $record number words
        set where "facts $path line $number"
        set keyword [lindex $words 0]
        if {$ended} {
            unreadable "$where: '$keyword' after the end line"
        }
        if {![dict exists $facts_templates $keyword]} {
            unreadable "$where: unknown record '$keyword'"
        }
        if {$first != ($keyword eq "cell")} {
            unreadable [expr {$first ? "$where: first record is '$keyword', not cell" : "$where: a second cell record"}]
        }
        set first 0
        if {[catch {fields [dict get $facts_templates $keyword] [lrange $words 1 end]} values]} {
            unreadable "$where: $keyword record: $values"
        }
        if {$keyword ni {cell end}} {
            set id [lindex $values 0]
            if {$id in $ids} {
                unreadable "$where: duplicate ID $id"
            }
            lappend ids $id
            # Fields after the ID: an over record names its layer before its rect
            if {$keyword eq "over"} {
                set values [concat [list $id] [lrange $values 2 end] [list [lindex $values 1]]]
            }
            set rect [rect_of {*}[lrange $values 1 4] $where]
        }
        switch -- $keyword {
            cell {
                dict set facts cell [lindex $values 0]
            }
            gate {
                lassign [lrange $values 5 end] type axis w l gate body region left right
                drawn_size gate $id $rect $axis $w $l $where
                if {$type eq "p" && $region eq "dnpwell"} {
                    unreadable "$where: gate $id of type p in region dnpwell, which only an NMOS has"
                }
                dict set facts gates $id [dict create id $id rect $rect type $type axis $axis w $w l $l \
                    gate $gate body $body region $region left $left right $right line $number]
                foreach net [list $gate $body $left $right] {
                    dict set facts nets $net 1
                }
            }
            tap {
                lassign [lrange $values 5 end] kind contact region net
                if {$region ni [dict get $tap_regions $kind]} {
                    unreadable "$where: tap $id is a $kind in region $region"
                }
                dict set facts taps $id [dict create id $id rect $rect kind $kind contact $contact \
                    region $region net $net line $number]
                dict set facts nets $net 1
            }
            dnwell {
                lassign [lrange $values 5 end] ring pwell
                dict set facts dnwells $id [dict create id $id rect $rect ring $ring pwell $pwell]
                dict set facts nets $ring 1
                dict set facts nets $pwell 1
            }
            over {
                lassign [lrange $values 5 end] gate layer
                dict set facts overs $id [dict create id $id layer $layer rect $rect gate $gate line $number]
            }
            mim {
                lassign [lrange $values 5 end] top bottom
                dict set facts mims $id [dict create id $id rect $rect top $top bottom $bottom]
                dict set facts nets $top 1
                dict set facts nets $bottom 1
            }
            res {
                lassign [lrange $values 5 end] axis w l left right body
                drawn_size res $id $rect $axis $w $l $where
                dict set facts resistors $id [dict create id $id rect $rect axis $axis w $w l $l \
                    left $left right $right body $body]
                foreach net [list $left $right $body] {
                    dict set facts nets $net 1
                }
            }
            end {
                set ended 1
                foreach kind [dict values $facts_kinds] count $values {
                    set found [dict size [dict get $facts $kind]]
                    if {$found != $count} {
                        unreadable "$where: end counts $kind $count, the file holds $found"
                    }
                }
            }
        }
    }
    if {$first} {
        unreadable "facts $path holds no record"
    }
    if {!$ended} {
        unreadable "facts $path has no end line"
    }

    # Resolve the gate of every over record
    dict for {id over} [dict get $facts overs] {
        if {![dict exists $facts gates [dict get $over gate]]} {
            unreadable "facts $path line [dict get $over line]: over $id names an unknown gate [dict get $over gate]"
        }
    }

    # Check each region against the deep n-wells: a tap or NMOS gate inside one is
    # in dnpwell or dnring, outside every one in substrate or nwell
    foreach {kind keyword} {gates gate taps tap} {
        dict for {id record} [dict get $facts $kind] {
            set region [dict get $record region]
            if {$kind eq "gates" && ([dict get $record type] eq "p" || $region eq "nwell")} {
                continue
            }
            set inside [lmap {dnid dnwell} [dict get $facts dnwells] {
                if {![rects_overlap [dict get $record rect] [dict get $dnwell rect]]} continue
                set dnid
            }]
            set places [expr {$kind eq "gates" ? {substrate dnpwell} : [dict get $tap_regions [dict get $record kind]]}]
            if {$region ne [lindex $places [expr {[llength $inside] > 0}]]} {
                set place [expr {[llength $inside] ? "lies in deep n-well [join $inside { and }]" : "lies in no deep n-well"}]
                unreadable "facts $path line [dict get $record line]: $keyword $id in region $region $place"
            }
        }
    }
    return $facts
}

# Match file into a dict of cell, groups, ground and dnwell lines
proc checker::read_match {path} {
    variable match_templates
    variable member_forms
    set match [dict create cell "" groups {} ground AVSS grounded 0 dnwells {}]
    set first 1
    foreach record [records match $path] {
        lassign $record number words
        set where "match $path line $number"
        set keyword [lindex $words 0]
        if {![dict exists $match_templates $keyword]} {
            unreadable "$where: unknown keyword '$keyword'"
        }
        if {$first != ($keyword eq "cell")} {
            unreadable [expr {$first ? "$where: first line is '$keyword', not cell" : "$where: a second cell line"}]
        }
        set first 0

        # Read a member in the form of its group's type
        set template [dict get $match_templates $keyword]
        set group [lindex $words 1]
        if {$keyword eq "member" && [dict exists $match groups $group]} {
            lassign [dict get $member_forms [dict get $match groups $group type]] template slots
        }
        if {[catch {fields $template [lrange $words 1 end]} values]} {
            unreadable "$where: $keyword line: $values"
        }
        set name [lindex $values 0]
        if {$keyword in {member ring well dummies} && ![dict exists $match groups $name]} {
            unreadable "$where: $keyword of the undeclared group $name"
        }
        switch -- $keyword {
            cell {
                dict set match cell $name
            }
            group {
                if {[dict exists $match groups $name]} {
                    unreadable "$where: group $name declared twice"
                }
                dict set match groups $name [dict create type [lindex $values 1] members {} rings {} well "" \
                    none 0]
            }
            member {
                set member [lindex $values 1]
                if {[dict exists $match groups $group members $member]} {
                    unreadable "$where: member $member twice in group $group"
                }
                set nets [lrange $values 2 end]
                set entry [dict create name $member nets $nets]
                foreach slot $slots net $nets {
                    dict set entry $slot $net
                }
                dict set match groups $group members $member $entry
            }
            ring {
                set rings [dict get $match groups $name rings]
                lappend rings [list [lindex $values 1] [lindex $values 2]]
                dict set match groups $name rings $rings
            }
            well {
                set type [dict get $match groups $name type]
                if {$type ne "p"} {
                    unreadable "$where: well on the type $type group $name"
                }
                if {[dict get $match groups $name well] ne ""} {
                    unreadable "$where: a second well for group $name"
                }
                dict set match groups $name well [lindex $values 1]
            }
            dummies {
                set type [dict get $match groups $name type]
                if {$type ni {mim res}} {
                    unreadable "$where: dummies none on the type $type group $name"
                }
                if {[dict get $match groups $name none]} {
                    unreadable "$where: a second dummies line for group $name"
                }
                dict set match groups $name none 1
            }
            ground {
                if {[dict get $match grounded]} {
                    unreadable "$where: a second ground line"
                }
                dict set match ground $name
                dict set match grounded 1
            }
            dnwell {
                dict lappend match dnwells $values
            }
        }
    }
    if {$first} {
        unreadable "match $path holds no line"
    }
    if {[dict size [dict get $match groups]] == 0} {
        unreadable "match $path declares no group"
    }
    dict for {group spec} [dict get $match groups] {
        if {[dict size [dict get $spec members]] == 0} {
            unreadable "match $path: group $group has no member"
        }
        if {[dict get $spec type] eq "p" && [dict get $spec well] eq ""} {
            unreadable "match $path: type p group $group has no well line"
        }
    }
    return $match
}

# Geometry helpers
proc checker::overlap {a1 a2 b1 b2} {
    return [expr {$a1 < $b2 && $b1 < $a2}]
}

proc checker::rects_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {[overlap $ax1 $ax2 $bx1 $bx2] && [overlap $ay1 $ay2 $by1 $by2]}]
}

# Interval of a rectangle on one coordinate, and twice its centre there
proc checker::span {rect coordinate} {
    lassign $rect x1 y1 x2 y2
    return [expr {$coordinate eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
}

proc checker::centre2 {rect coordinate} {
    return [tcl::mathop::+ {*}[span $rect $coordinate]]
}

proc checker::other {coordinate} {
    return [expr {$coordinate eq "x" ? "y" : "x"}]
}

# Interval of a gate across the current and twice its centre along it
proc checker::across {gate} {
    return [span [dict get $gate rect] [other [dict get $gate axis]]]
}

proc checker::along2 {gate} {
    return [centre2 [dict get $gate rect] [dict get $gate axis]]
}

# Half of an integer, exact
proc checker::half {value} {
    return [expr {$value % 2 ? $value / 2.0 : $value / 2}]
}

proc checker::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Owner of each unit, the first member that claims it, and the units that more than one member claims
proc checker::claims {found} {
    set owner [dict create]
    set claimants [dict create]
    dict for {name ids} $found {
        foreach id $ids {
            if {![dict exists $owner $id]} {
                dict set owner $id $name
            }
            dict lappend claimants $id $name
        }
    }

    # Name the shared units, grouped by the members that claim them
    set shared [dict create]
    dict for {id names} $claimants {
        if {[llength $names] > 1} {
            dict lappend shared $names $id
        }
    }
    set texts [lmap {names ids} $shared {
        format "%s and %s share %s" [join [lrange $names 0 end-1] {, }] [lindex $names end] [join $ids { }]
    }]
    return [list $owner $texts]
}

# Units of one line in order along it, with the members' first and last and the units beyond each end
proc checker::line_order {entries owner} {
    set order [lmap entry [lsort -integer -index 0 $entries] {lindex $entry 1}]
    set indices {}
    set index 0
    foreach id $order {
        if {[dict exists $owner $id]} {
            lappend indices $index
        }
        incr index
    }
    set first [lindex $indices 0]
    set last [lindex $indices end]
    set outside_before [lreverse [lrange $order 0 [expr {$first - 1}]]]
    set outside_after [lrange $order [expr {$last + 1}] end]
    return [dict create order $order first $first last $last \
        before [lindex $outside_before 0] after [lindex $outside_after 0] \
        outside_before $outside_before outside_after $outside_after]
}

# A line is keyed by the coordinate of its interval, so a row of gates with
# current along x is "row y LOW HIGH"; MiM lines on x are columns
proc checker::line_label {type key} {
    lassign $key coordinate low high
    set name [expr {$type eq "mim" && $coordinate eq "x" ? "column" : "row"}]
    return "$name $coordinate $low $high"
}

# Fingers, rows, row-end dummies and box of one group
# Further dummies beyond the nearest one, from the end finger outwards: gates
# equal to their inner neighbour at the spacing of the nearest dummy to the finger
proc checker::dummy_run {gates line} {
    set run {}
    if {[llength $line] < 3} {
        return $run
    }
    set spacing [expr {abs([along2 [dict get $gates [lindex $line 1]]] - [along2 [dict get $gates [lindex $line 0]]])}]
    for {set index 2} {$index < [llength $line]} {incr index} {
        set inner [dict get $gates [lindex $line [expr {$index - 1}]]]
        set gate [dict get $gates [lindex $line $index]]
        if {abs([along2 $gate] - [along2 $inner]) != $spacing} {
            break
        }
        set same 1
        foreach key {w l gate} {
            if {[dict get $gate $key] ne [dict get $inner $key]} {
                set same 0
            }
        }
        if {!$same} {
            break
        }
        lappend run [lindex $line $index]
    }
    return $run
}

proc checker::gate_layout {facts spec} {
    set gates [dict get $facts gates]
    set fingers [dict create]
    dict for {name member} [dict get $spec members] {
        set ends [lsort [list [dict get $member drain] [dict get $member source]]]
        dict set fingers $name [lmap {id gate} $gates {
            if {[dict get $gate gate] ne [dict get $member gate] ||
                [lsort [list [dict get $gate left] [dict get $gate right]]] ne $ends} continue
            set id
        }]
    }
    lassign [claims $fingers] owner shared

    # Rows: member fingers of one axis and one interval across the current
    set keys {}
    dict for {id name} $owner {
        set gate [dict get $gates $id]
        set key [list [other [dict get $gate axis]] {*}[across $gate]]
        if {$key ni $keys} {
            lappend keys $key
        }
    }

    # Gates of each row in order along the axis, the nearest gate beyond each end and the run beyond it
    set lines [dict create]
    set dummies {}
    foreach key $keys {
        lassign $key coordinate low high
        set entries {}
        dict for {id gate} $gates {
            if {[dict get $gate axis] eq [other $coordinate] && [overlap {*}[across $gate] $low $high]} {
                lappend entries [list [along2 $gate] $id]
            }
        }
        set line [line_order $entries $owner]
        set order [dict get $line order]
        set outer [concat \
            [dummy_run $gates [list [lindex $order [dict get $line first]] {*}[dict get $line outside_before]]] \
            [dummy_run $gates [list [lindex $order [dict get $line last]] {*}[dict get $line outside_after]]]]
        foreach id [concat [dict get $line before] [dict get $line after] $outer] {
            if {$id ni $dummies} {
                lappend dummies $id
            }
        }
        dict set lines $key $line
    }

    set box ""
    set all [concat [dict keys $owner] $dummies]
    if {[llength $all]} {
        set box [bbox [lmap id $all {dict get $gates $id rect}]]
    }

    # Finger rectangles of each member for the centroid
    set units [dict create]
    set absent [dict create]
    dict for {name ids} $fingers {
        dict set units $name [lmap id $ids {dict get $gates $id rect}]
        if {[llength $ids] == 0} {
            dict set absent $name "$name has no fingers"
        }
    }
    return [dict create fingers $fingers owner $owner lines $lines dummies $dummies box $box \
        units $units absent $absent shared $shared]
}

# Centroid: area weighted over each member's rectangles, compared exactly with the limit
# A unit that two members claim would pull both centroids alike, so it fails the rule
proc checker::rule_centroid {facts match spec layout} {
    variable limit
    set sums {}
    set names {}
    set texts {}
    set problems {}
    dict for {name rects} [dict get $layout units] {
        if {[dict exists $layout absent $name]} {
            lappend problems [dict get $layout absent $name]
            continue
        }
        set area 0
        set sx 0
        set sy 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set a [expr {($x2 - $x1) * ($y2 - $y1)}]
            incr area $a
            incr sx [expr {$a * ($x1 + $x2)}]
            incr sy [expr {$a * ($y1 + $y2)}]
        }
        lappend names $name
        lappend sums [list $area $sx $sy]
        lappend texts [format "%s at %.3f %.3f" $name [expr {double($sx) / (2 * $area)}] \
            [expr {double($sy) / (2 * $area)}]]
    }
    lappend problems {*}[dict get $layout shared]
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }

    # Spread on each axis: the first pair in member order with the greatest difference
    set ok 1
    set spreads {}
    foreach axis {x y} column {1 2} {
        set best {0 1}
        set top_numerator 0
        set top_denominator 1
        set count [llength $names]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $sums $i] ai
                lassign [lindex $sums $j] aj
                set numerator [expr {abs([lindex $sums $i $column] * $aj - [lindex $sums $j $column] * $ai)}]
                set denominator [expr {2 * $ai * $aj}]
                if {$numerator * $top_denominator > $top_numerator * $denominator} {
                    set best [list $i $j]
                    set top_numerator $numerator
                    set top_denominator $denominator
                }
            }
        }
        if {$count == 1} {
            set best {0 0}
        }
        set pair [lmap index $best {lindex $names $index}]
        lappend spreads [format "%s %.3f (%s)" $axis [expr {double($top_numerator) / $top_denominator}] $pair]
        if {$top_numerator >= $limit * $top_denominator} {
            set ok 0
        }
    }
    set text "[join $texts {, }], spread [join $spreads {, }]"
    if {!$ok} {
        append text ", not under $limit nm"
    }
    return [list $ok $text]
}

proc checker::end_names {axis} {
    return [expr {$axis eq "x" ? {left right} : {bottom top}}]
}

# W across the current and L along it; a MiM unit's W lies on x
proc checker::unit_size {type unit} {
    if {$type ne "mim"} {
        return [list W [dict get $unit w] L [dict get $unit l]]
    }
    lassign [dict get $unit rect] x1 y1 x2 y2
    return [list W [expr {$x2 - $x1}] L [expr {$y2 - $y1}]]
}

# Compare the unit beyond one end of a line with its neighbour member unit: W, L and distance
proc checker::end_problems {type label side dummy neighbour noun units distance pitch} {
    set dummy_size [unit_size $type [dict get $units $dummy]]
    set member_size [unit_size $type [dict get $units $neighbour]]
    set problems {}
    foreach size {W L} {
        if {[dict get $dummy_size $size] != [dict get $member_size $size]} {
            lappend problems "$label: $side dummy $dummy $size [dict get $dummy_size $size],\
                $noun $neighbour [dict get $member_size $size]"
        }
    }
    if {$pitch ne "" && $distance != $pitch} {
        lappend problems "$label: $side dummy $dummy at [half $distance] from $neighbour, pitch [half $pitch]"
    }

    # Require a dummy finger or body in line with its neighbour across the row; the label names that coordinate
    if {$type ne "mim"} {
        set across [lindex $label 1]
        set dummy_across [span [dict get $units $dummy rect] $across]
        set member_across [span [dict get $units $neighbour rect] $across]
        if {$dummy_across ne $member_across} {
            lappend problems "$label: $side dummy $dummy spans [join $dummy_across { to }] across the row,\
                $noun $neighbour [join $member_across { to }]"
        }
    }
    return $problems
}

# Dummies: a closed run of member fingers at one pitch, ended by matching dummies
proc checker::rule_dummies {facts match spec layout} {
    set type [dict get $spec type]
    set gates [dict get $facts gates]
    set owner [dict get $layout owner]
    set members [dict get $spec members]
    set problems {}
    set notes {}
    dict for {key line} [dict get $layout lines] {
        set label [line_label $type $key]
        set along [other [lindex $key 0]]
        dict with line {}
        set run [lrange $order $first $last]

        # Name every gate inside the run that is not a member finger
        set strangers [lmap id $run {
            if {[dict exists $owner $id]} continue
            set id
        }]
        if {[llength $strangers]} {
            lappend problems "$label: [join $strangers { }] between the member fingers"
        }

        # Find one pitch between adjacent fingers, in doubled nm
        set pitches [lsort -integer -unique [lmap a [lrange $run 0 end-1] b [lrange $run 1 end] {
            expr {[along2 [dict get $gates $b]] - [along2 [dict get $gates $a]]}
        }]]
        set pitch ""
        if {[llength $run] < 2} {
            lappend problems "$label: one finger, so no pitch"
        } elseif {[llength $pitches] > 1} {
            lappend problems "$label: fingers at pitches [join [lmap p $pitches {half $p}] {, }]"
        } else {
            set pitch [lindex $pitches 0]
        }

        # Judge the nearest gate beyond each end against its neighbour finger
        foreach side [end_names $along] dummy [list $before $after] finger [list [lindex $run 0] [lindex $run end]] \
            sign {-1 1} {
            if {$dummy eq ""} {
                lappend problems "$label: no gate beyond the $side end"
                continue
            }
            set distance [expr {$sign * ([along2 [dict get $gates $dummy]] - [along2 [dict get $gates $finger]])}]
            lappend problems {*}[end_problems $type $label $side $dummy $finger finger $gates $distance $pitch]
            set source [dict get $members [dict get $owner $finger] source]
            if {[dict get $gates $dummy gate] ne $source} {
                lappend problems "$label: $side dummy $dummy gate on [dict get $gates $dummy gate], source $source"
            }
        }
        lappend notes "$label pitch [expr {$pitch eq "" ? "none" : [half $pitch]}] dummies $before $after"
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {; }]]
    }
    return [list 1 [join $notes {; }]]
}

# Axes of the group's members and line-end dummies, as the orientation rules print them
proc checker::group_axes {records layout} {
    set ids [concat [dict keys [dict get $layout owner]] [dict get $layout dummies]]
    set axes [lsort -unique [lmap id $ids {dict get $records $id axis}]]
    return [list [expr {[llength $axes] == 1}] "[expr {[llength $axes] == 1 ? "axis" : "axes"}] [join $axes { and }]"]
}

# Orientation: one axis and balanced current directions
proc checker::rule_orientation {facts match spec layout} {
    set gates [dict get $facts gates]
    lassign [group_axes $gates $layout] ok text
    set counts {}
    dict for {name fingers} [dict get $layout fingers] {
        set source [dict get $spec members $name source]
        set left 0
        foreach id $fingers {
            incr left [expr {[dict get $gates $id left] eq $source}]
        }
        set right [expr {[llength $fingers] - $left}]
        if {$left != $right} {
            set ok 0
        }
        lappend counts "$name $left left $right right"
    }
    return [list $ok "$text, [join $counts {, }]"]
}

# Cells of the grid that the rectangle edges cut, each covered cell naming the
# rectangles over it; the edges of the cutting rectangles cut the grid but cover nothing
# Cell i spans from coordinate i-1 to coordinate i, with open cells at both ends
proc checker::grid {rects {cutting {}}} {
    set all [concat $rects $cutting]
    set xs [lsort -integer -unique [concat {*}[lmap r $all {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $all {list [lindex $r 1] [lindex $r 3]}]]]
    set xi [dict create]
    set yi [dict create]
    set index 0
    foreach x $xs {
        dict set xi $x [incr index]
    }
    set index 0
    foreach y $ys {
        dict set yi $y [incr index]
    }
    set covered [dict create]
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xi $x1]} {$i < [dict get $xi $x2]} {incr i} {
            for {set j [dict get $yi $y1]} {$j < [dict get $yi $y2]} {incr j} {
                dict lappend covered $i,$j $index
            }
        }
        incr index
    }
    return [dict create xi $xi yi $yi nx [llength $xs] ny [llength $ys] covered $covered]
}

# Closed loop test on the 5 nm grid: flood the free space from outside
# Free space moves diagonally too, so taps that meet only at a corner leave a gap
proc checker::enclosed {rects box} {
    set grid [grid $rects [list $box]]
    dict with grid {}
    lassign $box bx1 by1 bx2 by2
    set bi1 [dict get $xi $bx1]
    set bi2 [expr {[dict get $xi $bx2] - 1}]
    set bj1 [dict get $yi $by1]
    set bj2 [expr {[dict get $yi $by2] - 1}]

    # Flood from the corner cell, which lies outside every rectangle
    set seen [dict create 0,0 1]
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a > $nx || $b > $ny || [dict exists $seen $a,$b]} {
                continue
            }
            if {$a >= $bi1 && $a <= $bi2 && $b >= $bj1 && $b <= $bj2} {
                return 0
            }
            if {[dict exists $covered $a,$b]} {
                continue
            }
            dict set seen $a,$b 1
            lappend stack [list $a $b]
        }
    }
    return 1
}

# Groups of rectangles joined by overlap or a shared stretch of edge, as lists of indices
# Covered cells join only through a side, not a corner, because free space passes a corner
proc checker::joined {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    set covered [dict get [grid $rects] covered]
    dict for {cell indices} $covered {
        lassign [split $cell ,] i j
        set neighbours [list $i,[expr {$j + 1}] [expr {$i + 1}],$j]
        foreach other [concat [lrange $indices 1 end] {*}[lmap next $neighbours {
            if {![dict exists $covered $next]} continue
            lindex [dict get $covered $next] 0
        }]] {
            set a [join_root parent [lindex $indices 0]]
            set b [join_root parent $other]
            set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [join_root parent $index] $index
    }
    return [dict values $groups]
}

proc checker::join_root {arrayname index} {
    upvar 1 $arrayname parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Sides of the box that a contacted tap faces
proc checker::contacted_sides {rects box} {
    lassign $box bx1 by1 bx2 by2
    set sides {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set spans_y [overlap $y1 $y2 $by1 $by2]
        set spans_x [overlap $x1 $x2 $bx1 $bx2]
        if {$x2 <= $bx1 && $spans_y} {
            lappend sides left
        }
        if {$x1 >= $bx2 && $spans_y} {
            lappend sides right
        }
        if {$y2 <= $by1 && $spans_x} {
            lappend sides bottom
        }
        if {$y1 >= $by2 && $spans_x} {
            lappend sides top
        }
    }
    return [lsort -unique $sides]
}

# Ring: the taps of each ring line close around the box, and the loop that closes
# is contacted on every side; contacts on taps off that loop do not count
proc checker::rule_ring {facts match spec layout} {
    set box [dict get $layout box]
    set rings [dict get $spec rings]
    if {[llength $rings] == 0} {
        return [list 1 "no ring line"]
    }
    lassign $box bx1 by1 bx2 by2
    set ok 1
    set texts {}
    foreach ring $rings {
        lassign $ring kind net
        set taps [lmap {id tap} [dict get $facts taps] {
            if {[dict get $tap kind] ne $kind || [dict get $tap net] ne $net} continue
            set tap
        }]
        set rects [lmap tap $taps {dict get $tap rect}]
        if {[llength $rects] == 0} {
            set ok 0
            lappend texts "$kind $net: no $kind on $net"
            continue
        }
        if {![enclosed $rects $box]} {
            set ok 0
            lappend texts "$kind $net: open, the outside reaches the box $box"
            continue
        }

        # Find the joined taps that close around the box alone, and keep the one with most contacted sides
        set best ""
        set missing {}
        foreach group [joined $rects] {
            set loop [lmap index $group {lindex $rects $index}]
            lassign [bbox $loop] x1 y1 x2 y2
            if {$x1 > $bx1 || $y1 > $by1 || $x2 < $bx2 || $y2 < $by2 || ![enclosed $loop $box]} {
                continue
            }
            set contacted [lmap index $group {
                if {![dict get [lindex $taps $index] contact]} continue
                lindex $rects $index
            }]
            set sides [contacted_sides $contacted $box]
            set lacking [lmap side {left right bottom top} {
                if {$side in $sides} continue
                set side
            }]
            if {$best eq "" || [llength $lacking] < [llength $missing]} {
                set best $loop
                set missing $lacking
            }
        }
        if {$best eq ""} {
            set ok 0
            lappend texts "$kind $net: the taps close around the box $box only together, in no single loop"
        } elseif {[llength $missing]} {
            set ok 0
            lappend texts "$kind $net: no contacted tap on the [join $missing { and }] side of its loop"
        } else {
            lappend texts "$kind $net: loop of [llength $best] taps closed around $box, contacted on 4 sides"
        }
    }
    return [list $ok [join $texts {; }]]
}

# Metal: no shape over a gate of the group, by the intersection recomputed from
# the gate record, whichever gate the over record names
proc checker::rule_metal {facts match spec layout} {
    set gates [dict get $facts gates]
    set ids [concat [dict keys [dict get $layout owner]] [dict get $layout dummies]]
    set overs [dict get $facts overs]
    set problems {}
    dict for {id over} $overs {
        lassign [dict get $over rect] ax1 ay1 ax2 ay2
        foreach gate $ids {
            lassign [dict get $gates $gate rect] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx > 0 && $dy > 0} {
                lappend problems "$id [dict get $over layer] over $gate by $dx x $dy nm"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }
    return [list 1 "none of the [dict size $overs] shapes over gates overlaps its [llength $ids] gates"]
}

# Count the substrate taps and name those that are no p-tap on the ground net
proc checker::substrate_taps {facts ground} {
    set substrate 0
    set problems {}
    dict for {id tap} [dict get $facts taps] {
        if {[dict get $tap region] ne "substrate"} {
            continue
        }
        incr substrate
        if {[dict get $tap kind] ne "ptap"} {
            lappend problems "substrate tap $id is [dict get $tap kind]"
        }
        if {[dict get $tap net] ne $ground} {
            lappend problems "substrate tap $id on [dict get $tap net], ground $ground"
        }
    }
    return [list $substrate $problems]
}

# Wells: device types, the clean well, substrate taps and deep n-wells
proc checker::rule_wells {facts match spec layout} {
    set gates [dict get $facts gates]
    set type [dict get $spec type]
    set well [dict get $spec well]
    set ground [dict get $match ground]
    set fingers [dict keys [dict get $layout owner]]
    set problems {}

    # Member fingers
    foreach id $fingers {
        set gate [dict get $gates $id]
        if {[dict get $gate type] ne $type} {
            lappend problems "finger $id is type [dict get $gate type], group type $type"
        } elseif {$type eq "p"} {
            if {[dict get $gate region] ne "nwell"} {
                lappend problems "finger $id in region [dict get $gate region], not nwell"
            }
            if {[dict get $gate body] ne $well} {
                lappend problems "finger $id body [dict get $gate body], well $well"
            }
        } elseif {[dict get $gate region] eq "substrate" && [dict get $gate body] ne $ground} {
            lappend problems "finger $id body [dict get $gate body] in the substrate, ground $ground"
        }
    }

    # Substrate taps
    lassign [substrate_taps $facts $ground] substrate found
    lappend problems {*}$found

    # Deep n-wells against the dnwell lines, each line matched by one deep n-well only
    set lines [dict get $match dnwells]
    foreach line $lines {
        if {[lindex $line 0] eq [lindex $line 1]} {
            lappend problems "dnwell line [join $line { }] puts ring and p-well on one net"
        }
    }
    set records [dict get $facts dnwells]
    if {[llength $lines] != [dict size $records]} {
        lappend problems "[llength $lines] dnwell lines for [dict size $records] deep n-wells"
    }
    set unmatched $lines
    dict for {id dnwell} $records {
        set ring [dict get $dnwell ring]
        set pwell [dict get $dnwell pwell]

        # Take the first unmatched line with both nets of the deep n-well
        set index 0
        foreach line $unmatched {
            if {[lindex $line 0] eq $ring && [lindex $line 1] eq $pwell} {
                break
            }
            incr index
        }
        if {$index < [llength $unmatched]} {
            set unmatched [lreplace $unmatched $index $index]
        } else {
            set declared [lmap line $unmatched {
                if {[lindex $line 0] ne $ring} continue
                lindex $line 1
            }]
            if {[llength $declared]} {
                lappend problems "deep n-well $id p-well $pwell, dnwell line says [join $declared { or }]"
            } elseif {[lsearch -exact -index 0 $lines $ring] >= 0} {
                lappend problems "deep n-well $id ring $ring p-well $pwell, its dnwell line matches another deep n-well"
            } else {
                lappend problems "deep n-well $id ring $ring has no dnwell line"
            }
        }
        dict for {tapid tap} [dict get $facts taps] {
            if {![rects_overlap [dict get $tap rect] [dict get $dnwell rect]]} {
                continue
            }
            set region [dict get $tap region]
            if {$region eq "dnring" && ([dict get $tap kind] ne "ntap" || [dict get $tap net] ne $ring)} {
                lappend problems "deep n-well $id ring tap $tapid is [dict get $tap kind] on [dict get $tap net], ring $ring"
            }
            if {$region eq "dnpwell" && [dict get $tap net] ne $pwell} {
                lappend problems "deep n-well $id p-well tap $tapid on [dict get $tap net], p-well $pwell"
            }
        }
        foreach gateid $fingers {
            set gate [dict get $gates $gateid]
            if {[dict get $gate type] eq "n" && [rects_overlap [dict get $gate rect] [dict get $dnwell rect]] &&
                [dict get $gate body] ne $pwell} {
                lappend problems "finger $gateid in deep n-well $id has body [dict get $gate body], p-well $pwell"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }
    set text "[llength $fingers] fingers of type $type"
    if {$type eq "p"} {
        append text " in nwell on $well"
    }
    append text ", $substrate substrate taps on $ground, [dict size $records] deep n-wells"
    return [list 1 $text]
}

# Match: every named net occurs in the facts
proc checker::rule_match {facts match spec layout} {
    set named {}
    dict for {name member} [dict get $spec members] {
        lappend named {*}[dict get $member nets]
    }
    foreach ring [dict get $spec rings] {
        lappend named [lindex $ring 1]
    }
    if {[dict get $spec well] ne ""} {
        lappend named [dict get $spec well]
    }
    if {[dict get $match grounded]} {
        lappend named [dict get $match ground]
    }
    foreach line [dict get $match dnwells] {
        lappend named {*}$line
    }
    set named [lsort -unique $named]
    set missing [lmap net $named {
        if {[dict exists $facts nets $net]} continue
        set net
    }]
    if {[llength $missing]} {
        return [list 0 "[join $missing {, }] not in the layout"]
    }
    return [list 1 "all [llength $named] nets found"]
}

# Resistor bodies on the path from the first end net to the second
# Branches are followed through free nets only: no member's end and no body net
proc checker::resistor_path {bodies first second stops} {
    set ends [list $first $second]
    set edges [dict create]
    dict for {id body} $bodies {
        set pair [list [dict get $body left] [dict get $body right]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set blocked [lmap net $pair {
            if {$net in $ends || $net ni $stops} continue
            set net
        }]
        if {[llength $blocked] == 0} {
            dict set edges $id $pair
        }
    }

    # Prune dead ends: a free net that only one body reaches
    set pruned 1
    while {$pruned} {
        set pruned 0
        set degree [dict create]
        dict for {id pair} $edges {
            foreach net $pair {
                dict incr degree $net
            }
        }
        dict for {id pair} $edges {
            foreach net $pair {
                if {$net ni $ends && [dict get $degree $net] == 1} {
                    dict unset edges $id
                    set pruned 1
                    break
                }
            }
        }
    }

    # Grow from the first end; the second end takes bodies in but leads nowhere
    set reached [list $first]
    set found [dict create]
    set grown 1
    while {$grown} {
        set grown 0
        dict for {id pair} $edges {
            if {[dict exists $found $id]} {
                continue
            }
            foreach net $pair {
                if {$net in $reached && $net ne $second} {
                    dict set found $id 1
                    foreach end $pair {
                        if {$end ni $reached} {
                            lappend reached $end
                        }
                    }
                    set grown 1
                    break
                }
            }
        }
    }
    if {$second ni $reached} {
        return {}
    }
    return [lmap id [dict keys $bodies] {
        if {![dict exists $found $id]} continue
        set id
    }]
}

# Member units, lines, line-end dummies and box of a MiM or resistor group
proc checker::passive_layout {facts spec} {
    set type [dict get $spec type]
    set units [dict get $facts [expr {$type eq "mim" ? "mims" : "resistors"}]]
    set members [dict get $spec members]

    # Units of each member
    set found [dict create]
    set absent [dict create]
    if {$type eq "mim"} {
        dict for {name member} $members {
            dict set found $name [lmap {id unit} $units {
                if {[dict get $unit top] ne [dict get $member top] ||
                    [dict get $unit bottom] ne [dict get $member bottom]} continue
                set id
            }]
            if {[llength [dict get $found $name]] == 0} {
                dict set absent $name "$name has no units"
            }
        }
    } else {
        set stops [lmap {id unit} $units {dict get $unit body}]
        dict for {name member} $members {
            lappend stops {*}[dict get $member nets]
        }
        dict for {name member} $members {
            lassign [dict get $member nets] first second
            dict set found $name [resistor_path $units $first $second [lsort -unique $stops]]
            if {[llength [dict get $found $name]] == 0} {
                dict set absent $name "$name path from $first does not reach $second"
            }
        }
    }
    lassign [claims $found] owner shared
    set rects [dict map {name ids} $found {
        lmap id $ids {dict get $units $id rect}
    }]

    # Lines: member units grouped by their interval on one coordinate
    # MiM units form rows and columns, resistor bodies rows across their current
    set keys {}
    dict for {id name} $owner {
        set unit [dict get $units $id]
        set coordinates [expr {$type eq "mim" ? {y x} : [dict get $unit axis]}]
        foreach coordinate $coordinates {
            set key [list $coordinate {*}[span [dict get $unit rect] $coordinate]]
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }

    # Units of each line in order along it, and the units beyond each end
    set lines [dict create]
    set dummies {}
    foreach key $keys {
        lassign $key coordinate low high
        set along [other $coordinate]
        set entries {}
        dict for {id unit} $units {
            if {[overlap {*}[span [dict get $unit rect] $coordinate] $low $high]} {
                lappend entries [list [centre2 [dict get $unit rect] $along] $id]
            }
        }
        set line [line_order $entries $owner]
        if {![dict get $spec none]} {
            foreach id [list [dict get $line before] [dict get $line after]] {
                if {$id ne "" && $id ni $dummies} {
                    lappend dummies $id
                }
            }
        }
        dict set lines $key $line
    }

    # Box of every unit, dummies beyond the line ends included
    set box ""
    if {[dict size $units]} {
        set box [bbox [lmap {id unit} $units {dict get $unit rect}]]
    }
    return [dict create owner $owner dummies $dummies lines $lines box $box units $rects absent $absent \
        shared $shared]
}

# Dummies of a MiM or resistor group: a matching unit beyond both ends of every line, or none declared
proc checker::rule_passive_dummies {facts match spec layout} {
    set type [dict get $spec type]
    set units [dict get $facts [expr {$type eq "mim" ? "mims" : "resistors"}]]
    set members [dict get $spec members]
    set owner [dict get $layout owner]
    set noun [expr {$type eq "mim" ? "unit" : "body"}]
    set lines [dict get $layout lines]
    set problems {}

    # Declared without dummies: no unit of the members' size beyond an end
    if {[dict get $spec none]} {
        dict for {key line} $lines {
            set label [line_label $type $key]
            dict with line {}
            foreach side [end_names [other [lindex $key 0]]] beyond [list $outside_before $outside_after] \
                neighbour [list [lindex $order $first] [lindex $order $last]] {
                set size [unit_size $type [dict get $units $neighbour]]
                foreach id $beyond {
                    if {[unit_size $type [dict get $units $id]] eq $size} {
                        lappend problems "$label: $noun $id of the members' size beyond the $side end"
                    }
                }
            }
        }
        if {[llength $problems]} {
            return [list 0 "none declared, but [join $problems {; }]"]
        }
        return {1 "none declared"}
    }

    # Spacing of adjacent units inside the members' run of each line, in doubled nm
    set scopes [dict create]
    dict for {key line} $lines {
        set along [other [lindex $key 0]]
        set run [lrange [dict get $line order] [dict get $line first] [dict get $line last]]
        set scope [expr {$type eq "mim" ? $along : $key}]
        dict lappend scopes $scope {*}[lmap a [lrange $run 0 end-1] b [lrange $run 1 end] {
            expr {[centre2 [dict get $units $b rect] $along] - [centre2 [dict get $units $a rect] $along]}
        }]
        if {![dict exists $scopes $scope]} {
            dict set scopes $scope {}
        }
    }

    # One pitch per scope: the array's in each direction for MiM units, each row's for resistors
    set pitches [dict create]
    dict for {scope spacings} $scopes {
        set spacings [lsort -integer -unique $spacings]
        set label [expr {$type eq "mim" ? ($scope eq "x" ? "rows" : "columns") : [line_label $type $scope]}]
        dict set pitches $scope ""
        if {[llength $spacings] > 1} {
            lappend problems "$label: ${noun}s at pitches [join [lmap p $spacings {half $p}] {, }]"
        } elseif {[llength $spacings] == 1} {
            dict set pitches $scope [lindex $spacings 0]
        }
    }

    # Judge the nearest unit beyond each end against its neighbour member unit
    set notes {}
    set distances [dict create]
    dict for {key line} $lines {
        set label [line_label $type $key]
        set along [other [lindex $key 0]]
        set scope [expr {$type eq "mim" ? $along : $key}]
        set pitch [dict get $pitches $scope]
        dict with line {}
        foreach side [end_names $along] dummy [list $before $after] \
            neighbour [list [lindex $order $first] [lindex $order $last]] sign {-1 1} {
            if {$dummy eq ""} {
                lappend problems "$label: no $noun beyond the $side end"
                continue
            }
            set d [dict get $units $dummy]
            set distance [expr {$sign * ([centre2 [dict get $d rect] $along] - \
                [centre2 [dict get $units $neighbour rect] $along])}]
            dict lappend distances $scope $distance
            lappend problems {*}[end_problems $type $label $side $dummy $neighbour $noun $units $distance $pitch]
            if {$type eq "mim"} {
                set bottom [dict get $members [dict get $owner $neighbour] bottom]
                if {[dict get $d top] ne [dict get $d bottom]} {
                    lappend problems "$label: $side dummy $dummy top on [dict get $d top], bottom [dict get $d bottom]"
                } elseif {[dict get $d bottom] ne $bottom} {
                    lappend problems "$label: $side dummy $dummy on [dict get $d bottom], member bottom $bottom"
                }
            } elseif {[dict get $d left] ne [dict get $d body] || [dict get $d right] ne [dict get $d body]} {
                lappend problems "$label: $side dummy $dummy ends [dict get $d left] [dict get $d right], body [dict get $d body]"
            }
        }
        lappend notes "$label pitch [expr {$pitch eq "" ? "none" : [half $pitch]}] dummies $before $after"
    }

    # Without two adjacent member units, the dummies set the pitch and must agree
    dict for {scope pitch} $pitches {
        if {$pitch ne "" || ![dict exists $distances $scope]} {
            continue
        }
        set found [lsort -integer -unique [dict get $distances $scope]]
        if {[llength $found] > 1} {
            set label [expr {$type eq "mim" ? ($scope eq "x" ? "rows" : "columns") : [line_label $type $scope]}]
            lappend problems "$label: no two adjacent member ${noun}s, dummies at [join [lmap p $found {half $p}] {, }]"
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {; }]]
    }
    return [list 1 [join $notes {; }]]
}

# Orientation of resistor bodies: members and line-end dummies on one axis
proc checker::rule_passive_orientation {facts match spec layout} {
    if {[dict get $spec type] eq "mim"} {
        return {1 "not applicable to MiM units"}
    }
    lassign [group_axes [dict get $facts resistors] $layout] ok text
    append text ", [dict size [dict get $layout owner]] member bodies and [llength [dict get $layout dummies]] dummies"
    return [list $ok $text]
}

proc checker::rule_passive_metal {facts match spec layout} {
    return [list 1 [expr {[dict get $spec type] eq "mim" ? "not applicable to MiM units" : "not applicable to resistor bodies"}]]
}

# Wells of a MiM or resistor group: substrate taps, and resistor bodies on the ground net
proc checker::rule_passive_wells {facts match spec layout} {
    set ground [dict get $match ground]
    lassign [substrate_taps $facts $ground] substrate problems
    set text "$substrate substrate taps on $ground"
    if {[dict get $spec type] eq "res"} {
        set bodies [dict get $facts resistors]
        dict for {id body} $bodies {
            if {[dict get $body body] ne $ground} {
                lappend problems "body $id on [dict get $body body], ground $ground"
            }
        }
        append text ", [dict size $bodies] bodies on $ground"
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {, }]]
    }
    return [list 1 $text]
}

# Judge every rule of every group, return the exit code and the lines
proc checker::judge {facts match} {
    variable rules
    variable rule_procs
    set cell [dict get $facts cell]
    set lines [list "check: $cell"]
    set failures 0
    dict for {group spec} [dict get $match groups] {
        set kind [expr {[dict get $spec type] in {mim res} ? "passive" : "gate"}]
        set layout [${kind}_layout $facts $spec]
        if {$kind eq "passive"} {
            set nothing "no member units in the layout"
            set reasons [dict values [dict get $layout absent]]
            if {[llength $reasons]} {
                append nothing " ([join $reasons {, }])"
            }
        } else {
            set nothing "no member fingers in the layout"
        }
        set empty [expr {[dict size [dict get $layout owner]] == 0}]
        foreach rule $rules {
            if {$empty && $rule ne "match"} {
                set result [list 0 $nothing]
            } else {
                set result [[dict get $rule_procs $kind $rule] $facts $match $spec $layout]
            }
            lassign $result ok text
            if {$ok} {
                lappend lines "$rule $group: pass, $text"
            } else {
                lappend lines "FAIL $rule $group: $text"
                incr failures
            }
        }
    }
    if {$failures} {
        lappend lines "check: $cell fails $failures rules"
    } else {
        lappend lines "check: $cell passes"
    }
    return [list [expr {$failures > 0}] $lines]
}

# Read both inputs and judge them; unreadable input gives exit code 2 and one ERROR line
proc checker::run {facts_path match_path} {
    set code [catch {
        set facts [read_facts $facts_path]
        set match [read_match $match_path]
        if {[dict get $facts cell] ne [dict get $match cell]} {
            unreadable "facts name cell [dict get $facts cell], match names cell [dict get $match cell]"
        }
    } message options]
    if {$code} {
        if {[dict get $options -errorcode] ne {CHECKER INPUT}} {
            return [list 2 [list "ERROR: checker failed reading the inputs: $message"]]
        }
        return [list 2 [list "ERROR: $message"]]
    }
    if {[catch {judge $facts $match} result]} {
        return [list 2 [list "ERROR: checker failed judging [dict get $facts cell]: $result"]]
    }
    return $result
}

proc checker::main {arguments} {
    if {[llength $arguments] != 2} {
        puts "ERROR: usage: tclsh checker/check.tcl FACTS MATCH"
        return 2
    }
    lassign [run {*}$arguments] code lines
    puts [join $lines \n]
    return $code
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    exit [checker::main $argv]
}
