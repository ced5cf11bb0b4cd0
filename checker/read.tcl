# Facts and match files

namespace eval checker {
    # Facts records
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

    # Match lines
    variable match_templates [dict create \
        cell    {@name} \
        group   {@name type @p|n|mim|res} \
        member  {@name @name drain @net gate @net source @net} \
        ring    {@name @ptap|ntap @net} \
        well    {@name @net} \
        dummies {@name @none|core} \
        ground  {@net} \
        dnwell  {@net @net}]

    # Tap regions by kind
    variable tap_regions {ptap {substrate dnpwell} ntap {nwell dnring}}

    # Member forms, net fields and optional tails
    variable member_forms [dict create \
        p   {{@name @name drain @net gate @net source @net} {drain gate source} {}} \
        n   {{@name @name drain @net gate @net source @net} {drain gate source} {}} \
        mim {{@name @name top @net bottom @net} {top bottom} {units @count}} \
        res {{@name @name ends @net @net} {first second} {}}]
}

# Input error
proc checker::unreadable {message} {
    return -code error -errorcode {CHECKER INPUT} $message
}

# Slot values of one line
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
                # Scan as decimal, because expr reads a leading zero as octal.
                # A number past 64 bits stays exact, so it can't wrap to a small count.
                scan $word %lld word
            }
            count {
                if {![regexp {^[0-9]+$} $word] || [scan $word %lld] < 1} {
                    return -code error "'$word' is not a whole number from 1"
                }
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

# Line numbers and words of every record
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

# W and L against the rect
proc checker::drawn_size {keyword id rect axis w l where} {
    lassign $rect x1 y1 x2 y2
    set drawn [expr {$axis eq "x" ? [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]] \
        : [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]}]
    if {$drawn ne [list $w $l]} {
        unreadable "$where: $keyword $id has w $w l $l, its rect gives w [lindex $drawn 0] l [lindex $drawn 1]"
    }
}

# Ordered rect
proc checker::rect_of {x1 y1 x2 y2 where} {
    if {$x1 >= $x2 || $y1 >= $y2} {
        unreadable "$where: rect $x1 $y1 $x2 $y2 needs x1 < x2 and y1 < y2"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Facts file
proc checker::read_facts {path} {
    set facts [facts_records $path]
    over_gates $facts $path
    deep_regions $facts $path
    return $facts
}

# Records of a facts file
proc checker::facts_records {path} {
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
            # Move the layer of an over record behind its rect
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
    return $facts
}

# Gate of every over record
proc checker::over_gates {facts path} {
    dict for {id over} [dict get $facts overs] {
        if {![dict exists $facts gates [dict get $over gate]]} {
            unreadable "facts $path line [dict get $over line]: over $id names an unknown gate [dict get $over gate]"
        }
    }
}

# Regions against the deep n-wells
proc checker::deep_regions {facts path} {
    variable tap_regions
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
}

# Match file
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

        # Member form of the group's type
        # Read a tail only where its keyword follows the form, so any other line
        # keeps the form's own field count in its error.
        set template [dict get $match_templates $keyword]
        set group [lindex $words 1]
        set tailed 0
        if {$keyword eq "member" && [dict exists $match groups $group]} {
            lassign [dict get $member_forms [dict get $match groups $group type]] template slots tail
            if {[llength $tail] && [lindex $words [llength $template]+1] eq [lindex $tail 0]} {
                lappend template {*}$tail
                set tailed 1
            }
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
                    dummies ""]
            }
            member {
                set member [lindex $values 1]
                if {[dict exists $match groups $group members $member]} {
                    unreadable "$where: member $member twice in group $group"
                }
                set nets [lrange $values 2 [llength $slots]+1]
                set count [expr {$tailed ? [lindex $values end] : ""}]
                set entry [dict create name $member nets $nets units $count]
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
                set form [lindex $values 1]
                if {$type ni [expr {$form eq "core" ? {mim} : {mim res}}]} {
                    unreadable "$where: dummies $form on the type $type group $name"
                }
                if {[dict get $match groups $name dummies] ne ""} {
                    unreadable "$where: a second dummies line for group $name"
                }
                dict set match groups $name dummies $form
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
