# Resistor array tests

set resbase {-w 0.35 -l 2 -units 2 -groups 1 -connect series -dummies 1}
proc res_with {args} {
    return [override $::resbase {*}$args]
}

# Limits
refused "resarray w 0.34 refused" w [res_with -w 0.34] resarray
accepted "resarray w 0.35 accepted" [res_with -w 0.35] resarray
accepted "resarray w 5.73 accepted" [res_with -w 5.73] resarray
refused "resarray w 5.74 refused" w [res_with -w 5.74] resarray
refused "resarray w 1 between the kit's widths" w [res_with -w 1] resarray
refused "resarray w 0.36 beside a kit width" w [res_with -w 0.36] resarray
refused "resarray l 0.505 refused" l [res_with -l 0.505] resarray
accepted "resarray l 0.51 accepted" [res_with -l 0.51] resarray
accepted "resarray l 50 accepted" [res_with -l 50] resarray
refused "resarray l 50.005 refused" l [res_with -l 50.005] resarray
refused "resarray l off the 5 nm grid" l [res_with -l 2.002] resarray
refused "resarray units 0 refused" units [res_with -units 0] resarray
accepted "resarray units 1 accepted" [res_with -units 1] resarray
accepted "resarray units 32 accepted" [res_with -units 32 -groups 2] resarray
refused "resarray units 33 refused" units [res_with -units 33] resarray
refused "resarray groups 0 refused" groups [res_with -groups 0] resarray
accepted "resarray groups 8 accepted" [res_with -groups 8 -units 8] resarray
refused "resarray groups 9 refused" groups [res_with -groups 9] resarray
accepted "resarray 64 units in a row accepted" [res_with -groups 4 -units 16] resarray
refused "resarray 72 units in a row refused" units [res_with -groups 4 -units 18] resarray
refused "resarray dummies 0 refused" dummies [res_with -dummies 0] resarray
accepted "resarray dummies 4 accepted" [res_with -dummies 4] resarray
refused "resarray dummies 5 refused" dummies [res_with -dummies 5] resarray

# Balance
refused "resarray 3 units in 2 groups refused" units [res_with -units 3 -groups 2] resarray
refused "resarray 1 unit in 3 groups refused" units [res_with -units 1 -groups 3] resarray
accepted "resarray 3 units in 1 group accepted" [res_with -units 3] resarray
accepted "resarray 2 units in 3 groups accepted" [res_with -units 2 -groups 3 -connect parallel] resarray

# Garbled values
refused "resarray w 0.35u" w [res_with -w 0.35u] resarray
refused "resarray w empty" w [res_with -w {}] resarray
refused "resarray l 2u" l [res_with -l 2u] resarray
refused "resarray l abc" l [res_with -l abc] resarray
refused "resarray units 2.5" units [res_with -units 2.5] resarray
refused "resarray groups two" groups [res_with -groups two] resarray
refused "resarray dummies x" dummies [res_with -dummies x] resarray
refused "resarray connect chain" connect [res_with -connect chain] resarray
refused "resarray cell name garbled" name [res_with -name {res one}] resarray
set arrolay::outdir [file join $root build test-refused]
file delete -force $arrolay::outdir
set code [catch {arrolay::resarray -w 0.35 -ratio 2} message]
report "resarray unknown parameter" [expr {$code == 1 && [string match "*-ratio*" $message] \
    && [string first "\n" $message] < 0 && ![file exists $arrolay::outdir]}] $message

# Orders and nets
foreach {groups units expected} {
    1 3 {1 1 1}
    2 2 {1 2 2 1}
    2 4 {1 2 2 1 1 2 2 1}
    3 2 {1 2 3 3 2 1}
} {
    set order [arrolay::resarray_order $groups $units]
    report "order of $groups groups of $units" [expr {$order eq $expected}] $order
}

# Check every legal count for equal centroids and unit counts
set bad {}
for {set groups 1} {$groups <= [arrolay::limit res_groups_max]} {incr groups} {
    for {set units 1} {$units * $groups <= [arrolay::limit res_total_max] && $units <= [arrolay::limit res_units_max]} {incr units} {
        if {$groups > 1 && $units % 2} {
            continue
        }
        set order [arrolay::resarray_order $groups $units]
        set middle [expr {([llength $order] - 1) / 2.0}]
        for {set g 1} {$g <= $groups} {incr g} {
            set places [lsearch -all $order $g]
            set sum 0
            foreach place $places {
                incr sum $place
            }
            if {[llength $places] != $units || abs(double($sum) / $units - $middle) > 1e-9} {
                lappend bad "$groups x $units"
            }
        }
    }
}
report "every legal order shares one centroid" [expr {[llength $bad] == 0}] $bad

report "series nets of 1 group of 3" \
    [expr {[arrolay::resarray_nets series {1 1 1}] eq {{A1 N1_1} {N1_2 N1_1} {N1_2 B1}}}] \
    [arrolay::resarray_nets series {1 1 1}]
report "parallel nets of 2 groups of 2" \
    [expr {[arrolay::resarray_nets parallel {1 2 2 1}] eq {{A1 B1} {A2 B2} {A2 B2} {A1 B1}}}] \
    [arrolay::resarray_nets parallel {1 2 2 1}]

# Walk each series string from its A end to its B end
proc series_walk {order} {
    set ends [arrolay::resarray_nets series $order]
    foreach group [lsort -unique $order] {
        set left [lsearch -all $order $group]
        set node A$group
        while {[llength $left]} {
            set next -1
            foreach place $left {
                if {$node in [lindex $ends $place]} {
                    set next $place
                    break
                }
            }
            if {$next < 0} {
                return "group $group stops at $node"
            }
            set pair [lindex $ends $next]
            set node [lindex $pair [expr {[lindex $pair 0] eq $node}]]
            set left [lsearch -all -inline -not $left $next]
        }
        if {$node ne "B$group"} {
            return "group $group ends at $node"
        }
    }
    return ""
}
set walks {}
foreach {groups units} {1 1 1 2 1 7 2 2 2 6 4 16 8 8} {
    set problem [series_walk [arrolay::resarray_order $groups $units]]
    if {$problem ne ""} {
        lappend walks "$groups x $units: $problem"
    }
}
report "series strings run from A to B through every unit" [expr {[llength $walks] == 0}] $walks

# Tracks of one side never share a track where they overlap
set clashes {}
foreach call $sweep {
    if {[lindex $call 0] ne "resarray"} {
        continue
    }
    set values [arrolay::resarray_check [lrange $call 1 end]]
    set order [arrolay::resarray_order [dict get $values groups] [dict get $values units]]
    set ends [arrolay::resarray_nets [dict get $values connect] $order]
    foreach side {0 1} {
        set tracks [arrolay::resarray_tracks [lmap pair $ends {lindex $pair $side}]]
        foreach one $tracks {
            foreach other $tracks {
                lassign $one net first last track
                lassign $other onet ofirst olast otrack
                if {$net ne $onet && $track == $otrack && $first <= $olast && $ofirst <= $last} {
                    lappend clashes "[dict get $values name] $net $onet"
                }
            }
        }
    }
}
report "swept tracks do not overlap" [expr {[llength $clashes] == 0}] $clashes

# Body check against its cases
proc resbody {args} {
    global root
    set code [catch {exec tclsh [file join $root scripts resbody.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set status [lindex $error 2]
        }
    }
    return [list $status $output]
}

proc case_file {name} {
    global root
    return [file join $root tests cases $name]
}

set schematic [case_file res_schematic.spice]
foreach {file status why} {
    res_w_high.spice 1 "a body 1.01 % wide"
    res_w_low.spice 1 "a body 1.01 % narrow"
    res_l_high.spice 1 "a body 1.01 % long"
    res_l_low.spice 1 "a body 1.01 % short"
    res_inside.spice 0 "bodies just inside 1 %"
    res_swapped.spice 0 "bodies listed in the other order"
    res_fixed.spice 0 "the kit's fixed-width models"
    res_count.spice 1 "one body fewer"
    res_no_w.spice 2 "a body with no w"
    res_no_l.spice 2 "a body with no l"
    res_garbled.spice 2 "a garbled length"
    res_nofile.spice 2 "a missing file"
} {
    lassign [resbody $schematic [case_file $file]] got output
    report "resbody with $why exits $status" [expr {$got == $status}] "exit $got: [lindex [split $output \n] end-1]"
}
lassign [resbody [case_file res_none.spice] $schematic] got output
report "resbody with no body in the schematic exits 2" [expr {$got == 2}] "exit $got"
lassign [resbody $schematic] got output
report "resbody with one argument exits 2" [expr {$got == 2}] "exit $got"

# The worst error is the larger one, whichever body carries it
foreach {file name} {res_unequal_first.spice XR1 res_unequal_second.spice XR2} {
    lassign [resbody $schematic [case_file $file]] got output
    set w [regexp -line "^worst w error: -0\\.600 % \\($name\\)$" $output]
    set l [regexp -line "^worst l error: -0\\.700 % \\($name\\)$" $output]
    report "resbody worst of unequal errors on $name" [expr {$got == 0 && $w && $l}] $output
}

# Swept cells against their extraction
set resistor_cells [lsearch -all -inline $names resarray_*]
report "sweep holds resistor arrays" [expr {[llength $resistor_cells] > 0}] $names
foreach cell $resistor_cells {
    if {[catch {extract_cell $cell} extracted]} {
        report "bodies of $cell" 0 $extracted
        continue
    }
    lassign [resbody [file join $root build spice $cell.spice] $extracted] got output
    report "bodies of $cell" [expr {$got == 0}] "exit $got: [lindex [split $output \n] end]"

    # Dummies come out with every terminal on SUB, and every body on SUB
    set values [arrolay::resarray_check [lrange [lindex $sweep [lsearch $names $cell]] 1 end]]
    if {[catch {netlist::subckt $extracted} netlist]} {
        report "shorted dummies of $cell" 0 $netlist
        continue
    }
    set shorted 0
    set substrates {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device nodes] eq {SUB SUB SUB}} {
            incr shorted
        }
        lappend substrates [lindex [dict get $device nodes] 2]
    }
    report "shorted dummies of $cell" [expr {$shorted == 2 * [dict get $values dummies]}] \
        "$shorted shorted, [dict get $values dummies] at each end"
    report "every body of $cell on SUB" [expr {[lsort -unique $substrates] eq "SUB"}] [lsort -unique $substrates]
}

# Hand figure of a series string: units x 2 kohm x L/W
proc string_resistance {cell} {
    global root
    set lines [list ".include [file join $root build extracted $cell.spice]" "X1 a 0 0 $cell" "V1 a 0 0.1" \
        .control op "let resistance = 0.1 / -i(V1)" "echo \"resistance = \$&resistance\"" .endc .end]
    return [spice_figure test-resistor "* $cell at tt with 0.1 V across it" $lines resistance]
}

# The heads of each unit (about 0.23 kohm each at 1.41 um) and the model's width
# correction add 3 to 5 % at this width, so allow 10 %, far short of a factor of 2.
set tolerance 0.10
proc near_hand {hand measured} {
    return [expr {abs($measured / $hand - 1.0) <= $::tolerance}]
}
set cell resarray_w1p41_l10_u4_g1_series_d1
set call [lindex $sweep [lsearch $names $cell]]
if {$call eq "" || [catch {
    set values [arrolay::resarray_check [lrange $call 1 end]]
    set hand [expr {[dict get $values units] * 2000.0 * [dict get $values lnm] / [dict get $values wnm]}]
    set measured [string_resistance $cell]
} message]} {
    report "resistance of $cell near the hand figure" 0 [expr {$call eq "" ? "not in the sweep" : $message}]
} else {
    puts [format "  %s: hand %.0f ohm, simulated %.0f ohm" $cell $hand $measured]
    report "resistance of $cell near the hand figure" [near_hand $hand $measured] \
        [format "%.1f %% off, %.0f %% allowed" [expr {100 * ($measured / $hand - 1)}] [expr {100 * $tolerance}]]
    report "hand comparison refuses twice and half the figure" \
        [expr {![near_hand $hand [expr {2 * $measured}]] && ![near_hand $hand [expr {$measured / 2}]]}] ""
}
