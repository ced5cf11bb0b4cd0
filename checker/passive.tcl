# MiM and resistor group rules

# Resistor path of a member
# Branches are followed through free nets only, never through another member's end or a body net.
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

    # Prune dead ends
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

    # Grow from the first end
    # The second end takes bodies in but leads nowhere.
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

# Units, lines and dummies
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

    # Lines of member units
    # MiM units form both rows and columns, resistor bodies only rows across their current.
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

    # Line order and dummies
    set form [dict get $spec dummies]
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
        set found [switch -- $form {
            none {list}
            core {lmap id [dict get $line order] {
                if {[dict exists $owner $id]} continue
                set id
            }}
            default {list [dict get $line before] [dict get $line after]}
        }]
        foreach id $found {
            if {$id ne "" && $id ni $dummies} {
                lappend dummies $id
            }
        }
        dict set lines $key $line
    }

    # Box of every unit
    set box ""
    if {[dict size $units]} {
        set box [bbox [lmap {id unit} $units {dict get $unit rect}]]
    }
    return [dict create owner $owner dummies $dummies lines $lines box $box units $rects absent $absent \
        shared $shared]
}

# Passive dummies rule
# MiM unit counts are judged here, because a dummy tied to a member's top is what changes them.
proc checker::rule_passive_dummies {facts match spec layout} {
    set form [dict get $spec dummies]
    set problems {}
    set notes {}
    if {[dict get $spec type] eq "mim"} {
        lassign [mim_counts $facts $spec $layout] problems notes
    }
    set procs [dict create "" passive_ends none passive_none core passive_core]
    if {![dict exists $procs $form]} {
        return -code error "dummies form '$form' has no rule"
    }
    lassign [[dict get $procs $form] $facts $spec $layout $problems] ok text
    if {$ok && [llength $notes]} {
        append text "; units as declared: [join $notes {, }]"
    }
    return [list $ok $text]
}

# Declared without dummies
proc checker::passive_none {facts spec layout problems} {
    set type [dict get $spec type]
    set units [dict get $facts [expr {$type eq "mim" ? "mims" : "resistors"}]]
    set noun [expr {$type eq "mim" ? "unit" : "body"}]
    set lines [dict get $layout lines]
    set named [dict create]
    dict for {key line} $lines {
        set label [line_label $type $key]
        dict with line {}
        foreach side [end_names [other [lindex $key 0]]] beyond [list $outside_before $outside_after] \
            neighbour [list [lindex $order $first] [lindex $order $last]] {
            set size [unit_size $type [dict get $units $neighbour]]
            foreach id $beyond {
                if {[unit_size $type [dict get $units $id]] eq $size} {
                    lappend problems "$label: $noun $id of the members' size beyond the $side end"
                    dict set named $id 1
                }
            }
        }
    }

    # Units of the members' size off every line end
    if {$type eq "mim"} {
        set owner [dict get $layout owner]
        set sizes [lsort -unique [lmap id [dict keys $owner] {unit_size mim [dict get $units $id]}]]
        foreach id [free_units $units $owner] {
            if {[unit_size mim [dict get $units $id]] in $sizes && ![dict exists $named $id]} {
                lappend problems "unit $id of the members' size off the group's lines"
            }
        }
    }
    if {[llength $problems]} {
        return [list 0 "none declared, but [join $problems {; }]"]
    }
    return {1 "none declared"}
}

# Line-end dummies
proc checker::passive_ends {facts spec layout problems} {
    set type [dict get $spec type]
    set units [dict get $facts [expr {$type eq "mim" ? "mims" : "resistors"}]]
    set members [dict get $spec members]
    set owner [dict get $layout owner]
    set noun [expr {$type eq "mim" ? "unit" : "body"}]
    set lines [dict get $layout lines]
    set judged [dict create]
    set sized {}

    # Spacings inside each run
    set scopes [dict create]
    dict for {key line} $lines {
        set along [other [lindex $key 0]]
        set run [lrange [dict get $line order] [dict get $line first] [dict get $line last]]
        set scope [expr {$type eq "mim" ? $along : $key}]
        foreach id $run {
            if {![dict exists $owner $id]} {
                dict lappend judged $id $along
            }
        }
        dict lappend scopes $scope {*}[lmap a [lrange $run 0 end-1] b [lrange $run 1 end] {
            expr {[centre2 [dict get $units $b rect] $along] - [centre2 [dict get $units $a rect] $along]}
        }]
        if {![dict exists $scopes $scope]} {
            dict set scopes $scope {}
        }
    }

    # One pitch per scope
    # A MiM array has one pitch in each direction, and each resistor row its own.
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

    # Judge the nearest unit beyond each end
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
            dict lappend judged $dummy $along
            lappend sized $dummy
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

    # Pitch from the end dummies alone
    set grid_pitches $pitches
    dict for {scope pitch} $pitches {
        if {$pitch ne "" || ![dict exists $distances $scope]} {
            continue
        }
        set found [lsort -integer -unique [dict get $distances $scope]]
        if {[llength $found] > 1} {
            set label [expr {$type eq "mim" ? ($scope eq "x" ? "rows" : "columns") : [line_label $type $scope]}]
            lappend problems "$label: no two adjacent member ${noun}s, dummies at [join [lmap p $found {half $p}] {, }]"
        } else {
            dict set grid_pitches $scope [lindex $found 0]
        }
    }

    # Every other MiM unit that no member owns
    if {$type eq "mim"} {
        lassign [ends_free $units $owner $members $judged $sized $grid_pitches] found note
        lappend problems {*}$found
        if {$note ne ""} {
            lappend notes $note
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {; }]]
    }
    return [list 1 [join $notes {; }]]
}

# Passive orientation rule
proc checker::rule_passive_orientation {facts match spec layout} {
    if {[dict get $spec type] eq "mim"} {
        return {1 "not applicable to MiM units"}
    }
    lassign [group_axes [dict get $facts resistors] $layout] ok text
    append text ", [dict size [dict get $layout owner]] member bodies and [llength [dict get $layout dummies]] dummies"
    return [list $ok $text]
}

# Passive metal rule
proc checker::rule_passive_metal {facts match spec layout} {
    return [list 1 [expr {[dict get $spec type] eq "mim" ? "not applicable to MiM units" : "not applicable to resistor bodies"}]]
}

# Passive wells rule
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
