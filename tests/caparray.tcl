# MiM array tests

set cap {-w 10 -l 10 -rows 3 -columns 3 -groups {Cf 4 Cinj 1} -dummies 1}
proc cap_with {args} {
    return [override $::cap {*}$args]
}

puts "  limits"
refused "cap w 1.995 refused" w [cap_with -w 1.995] caparray
accepted "cap w 2 accepted" [cap_with -w 2] caparray
accepted "cap w 30 accepted" [cap_with -w 30] caparray
refused "cap w 30.005 refused" w [cap_with -w 30.005] caparray
refused "cap l 1.995 refused" l [cap_with -l 1.995] caparray
accepted "cap l 2 accepted" [cap_with -l 2] caparray
accepted "cap l 30 accepted" [cap_with -l 30] caparray
refused "cap l 30.005 refused" l [cap_with -l 30.005] caparray
refused "cap w off the 5 nm grid" w [cap_with -w 10.002] caparray
refused "cap rows 0 refused" rows [cap_with -rows 0 -groups {C 2} -columns 2] caparray
accepted "cap rows 1 accepted" [cap_with -rows 1 -groups {C 1}] caparray
accepted "cap rows 14 accepted" [cap_with -rows 14 -columns 3 -groups {C 42}] caparray
refused "cap rows 15 refused" rows [cap_with -rows 15] caparray
refused "cap columns 0 refused" columns [cap_with -columns 0] caparray
accepted "cap columns 1 accepted" [cap_with -columns 1 -groups {C 1}] caparray
accepted "cap columns 14 accepted" [cap_with -columns 14 -rows 14 -groups {C 196}] caparray
refused "cap columns 15 refused" columns [cap_with -columns 15] caparray
accepted "cap dummies 0 accepted" [cap_with -dummies 0] caparray
accepted "cap dummies 1 accepted" [cap_with -dummies 1] caparray
refused "cap dummies 2 refused" dummies [cap_with -dummies 2] caparray
refused "cap dummies -1 refused" dummies [cap_with -dummies -1] caparray
accepted "cap four groups accepted" [cap_with -groups {A 2 B 2 C 2 D 2}] caparray
refused "cap five groups refused" groups [cap_with -groups {A 2 B 2 C 2 D 1 E 2}] caparray
refused "cap group of 0 units refused" groups [cap_with -groups {Cf 0 Cinj 1}] caparray
accepted "cap group filling the array accepted" [cap_with -groups {C 9}] caparray
refused "cap group one past the array refused" groups [cap_with -groups {C 10}] caparray

puts "  garbled values"
refused "cap w 10u" w [cap_with -w 10u] caparray
refused "cap w empty" w [cap_with -w {}] caparray
refused "cap l text" l [cap_with -l ten] caparray
refused "cap rows 2.5" rows [cap_with -rows 2.5] caparray
refused "cap columns empty" columns [cap_with -columns {}] caparray
refused "cap dummies yes" dummies [cap_with -dummies yes] caparray
refused "cap groups empty" groups [cap_with -groups {}] caparray
refused "cap groups without a count" groups [cap_with -groups {Cf 4 Cinj}] caparray
refused "cap group count as text" groups [cap_with -groups {Cf four}] caparray
refused "cap group count 4.0" groups [cap_with -groups {Cf 4.0}] caparray
refused "cap group name from a digit" groups [cap_with -groups {4C 4}] caparray
refused "cap groups unbalanced brace" groups [cap_with -groups "Cf \{4"] caparray
refused "cap bottom empty" bottom [cap_with -bottom {}] caparray
refused "cap bottom with a space" bottom [cap_with -bottom {B OT}] caparray
refused "cap name garbled" name [cap_with -name {cap one}] caparray
set code [catch {arrolay::caparray -w 10 -size 1} message]
report "cap unknown parameter" [expr {$code == 1 && [string match "*-size*" $message]}] $message

puts "  centroid and fit"
refused "cap odd group on an even array" groups [cap_with -rows 2 -columns 2 -groups {A 1}] caparray
refused "cap odd group with even columns" groups [cap_with -rows 3 -columns 4 -groups {A 3}] caparray
refused "cap two odd groups" groups [cap_with -groups {A 1 B 3}] caparray
refused "cap groups overflow the array" groups [cap_with -groups {Cf 6 Cinj 5}] caparray
refused "cap group named like the bottom net" groups [cap_with -groups {Cf 4 BOT 1}] caparray
refused "cap group named like the bottom net in lower case" groups [cap_with -groups {Cf 4 bot 1}] caparray
refused "cap group named like a given bottom net" groups [cap_with -groups {Cf 4 IN 1} -bottom IN] caparray
refused "cap duplicate group names" groups [cap_with -groups {Cf 2 Cf 2}] caparray
refused "cap duplicate group names by case" groups [cap_with -groups {Cf 2 CF 2}] caparray
accepted "cap odd group on an odd array" [cap_with -rows 3 -columns 5 -groups {A 3 B 4}] caparray

puts "  arrangement"

# Centroid of each group in unit pitches, from a grid of group indices
proc grid_centroids {grid groups} {
    set sums [lrepeat $groups {0 0 0}]
    set i 0
    foreach row $grid {
        set j 0
        foreach group $row {
            if {$group >= 0} {
                lassign [lindex $sums $group] n x y
                lset sums $group [list [incr n] [expr {$x + $j}] [expr {$y + $i}]]
            }
            incr j
        }
        incr i
    }
    set centroids {}
    foreach sum $sums {
        lassign $sum n x y
        lappend centroids [expr {$n ? [list [expr {double($x) / $n}] [expr {double($y) / $n}]] : {}}]
    }
    return $centroids
}

# Groups whose centroid misses the grid's centre
proc off_centre {grid groups} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set off {}
    set group 0
    foreach centroid [grid_centroids $grid $groups] {
        lassign $centroid x y
        if {$centroid eq "" || abs($x - ($columns - 1) / 2.0) > 1e-9 || abs($y - ($rows - 1) / 2.0) > 1e-9} {
            lappend off $group
        }
        incr group
    }
    return $off
}

proc point_symmetric {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            if {[lindex $grid $i $j] != [lindex $grid [expr {$rows - 1 - $i}] [expr {$columns - 1 - $j}]]} {
                return 0
            }
        }
    }
    return 1
}

proc unit_counts {grid groups} {
    set counts [lrepeat $groups 0]
    foreach row $grid {
        foreach group $row {
            if {$group >= 0} {
                lset counts $group [expr {[lindex $counts $group] + 1}]
            }
        }
    }
    return $counts
}

foreach {rows columns counts} {
    3 3 {4 1}
    4 4 {6 4 2}
    5 5 {8 8 4 5}
    1 1 {1}
} {
    set grid [arrolay::caparray_grid $rows $columns $counts]
    set label "$rows x $columns with [join $counts {, }]"
    puts "    $label: [join $grid { / }]"
    report "cap grid $label holds the counts" [expr {[unit_counts $grid [llength $counts]] eq $counts}] $grid
    report "cap grid $label centroids on the centre" [expr {[off_centre $grid [llength $counts]] eq ""}] $grid
    report "cap grid $label point symmetric" [point_symmetric $grid] $grid
}

# The full layout grid of a swept cell, with its dummy ring
set values [arrolay::caparray_check $cap]
set grid [arrolay::caparray_layout $values]
report "cap layout grid of the Cf, Cinj cell centroids on the centre" \
    [expr {[llength $grid] == 5 && [off_centre $grid 2] eq ""}] $grid

# Two equal groups interleave as a checkerboard
set grid [arrolay::caparray_grid 4 4 {8 8}]
set neighbours 0
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        if {$j < 3 && [lindex $grid $i $j] == [lindex $grid $i [expr {$j + 1}]]} {
            incr neighbours
        }
        if {$i < 3 && [lindex $grid $i $j] == [lindex $grid [expr {$i + 1}] $j]} {
            incr neighbours
        }
    }
}
report "cap two equal groups on 4 x 4 have no like neighbours" [expr {$neighbours == 0}] $grid

# A hand-built grid with group 1 off the centre must be caught
set skewed {{0 1 0} {1 -1 -1} {0 -1 0}}
report "cap off-centre group caught" [expr {[off_centre $skewed 2] eq "1"}] [off_centre $skewed 2]
report "cap broken point symmetry caught" [expr {![point_symmetric $skewed]}] $skewed

puts "  extraction"
set cell [dict get $values name]
if {$cell ni $names} {
    report "cap hand figure cell $cell is swept" 0 $names
}
if {[catch {
    set written [netlist::subckt [file join $root build spice $cell.spice]]
    set extracted_path [extract_cell $cell]
    set extracted [netlist::subckt $extracted_path]
} message]} {
    report "cap extraction of $cell" 0 $message
} else {
    report "cap port order of $cell" [expr {[dict get $written ports] eq [dict get $extracted ports]}] \
        "written [dict get $written ports], extracted [dict get $extracted ports]"

    # Every unit is its own kit instance in both netlists
    set units [expr {([dict get $values rows] + 2) * ([dict get $values columns] + 2)}]
    report "cap one instance a unit in $cell" \
        [expr {[llength [dict get $written devices]] == $units && [llength [dict get $extracted devices]] == $units}] \
        "$units units, [llength [dict get $written devices]] written, [llength [dict get $extracted devices]] extracted"
}

# Capacitance from a group's top plate to the bottom plate in ngspice at tt
proc cap_measure {path cell ports group bottom} {
    set frequency 1e3
    set lines [list ".include $path" "X1 [join $ports { }] $cell"]
    foreach port $ports {
        lappend lines "V$port $port 0 dc 0[expr {$port eq $group ? { ac 1} : {}}]"
    }
    lappend lines .control "ac lin 1 $frequency $frequency" \
        "let farad = abs(imag(i(V$bottom))) / (2 * pi * $frequency)" \
        "echo \"cap_ff = \$&farad\"" .endc .end
    return [expr {1e15 * [spice_figure test-caparray "* $group to $bottom of $cell" $lines cap_ff]}]
}

# Hand figure: n units of 2.0 fF/um2 on (W + 0.15)(L + 0.15)
proc cap_hand_ff {units w l} {
    return [expr {$units * 2.0 * ($w + 0.15) * ($l + 0.15)}]
}

# Extraction adds the top plate's metal4 and routing over metal3 to the unit's 206 fF
# (about 6 % at 10 um), so 15 % holds the cell and still catches a doubled group
set tolerance 0.15
proc cap_near {hand measured} {
    return [expr {abs($measured - $hand) <= $::tolerance * $hand}]
}
set group [lindex [dict get $values names] 0]
set hand [cap_hand_ff [lindex [dict get $values counts] 0] [dict get $values w] [dict get $values l]]
if {![info exists extracted_path] || [catch {
    cap_measure $extracted_path $cell [dict get $extracted ports] $group [dict get $values bottom]
} simulated]} {
    report "cap $group of $cell against the hand figure" 0 [expr {[info exists simulated] ? $simulated : "no extraction"}]
} else {
    puts [format "    %s of %s: hand %.1f fF, extracted %.1f fF" $group $cell $hand $simulated]
    report "cap $group of $cell within 15 % of the hand figure" [cap_near $hand $simulated] \
        "hand $hand fF, extracted $simulated fF"
    report "cap comparison refuses twice and half the figure" \
        [expr {![cap_near $hand [expr {2 * $simulated}]] && ![cap_near $hand [expr {$simulated / 2}]]}] ""
}
report "cap hand figure of one 10 um unit" [expr {abs([cap_hand_ff 1 10 10] - 206.045) < 1e-9}] [cap_hand_ff 1 10 10]
