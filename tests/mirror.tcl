# Mirror and deep n-well tests

set mirror_base {-type n -w 1 -l 1 -ratio {1 4 4} -rows 1 -dummies 1 -ring ptap}
proc mirror_with {args} {
    return [override $::mirror_base {*}$args]
}

puts "mirror limits"
refused "mirror l 0.495 refused" l [mirror_with -l 0.495] mirror
accepted "mirror l 0.5 accepted" [mirror_with -l 0.5] mirror
refused "mirror w 0.415 refused" w [mirror_with -w 0.415] mirror
accepted "mirror w 0.42 accepted" [mirror_with -w 0.42] mirror
refused "mirror one output refused" ratio [mirror_with -ratio {4}] mirror
accepted "mirror two outputs accepted" [mirror_with -ratio {2 2}] mirror
accepted "mirror eight outputs accepted" [mirror_with -ratio {1 2 2 2 2 2 2 2}] mirror
refused "mirror nine outputs refused" ratio [mirror_with -ratio {1 2 2 2 2 2 2 2 2}] mirror
refused "mirror member of 0 units refused" ratio [mirror_with -ratio {0 4}] mirror
accepted "mirror member of 64 units accepted" [mirror_with -ratio {64 2}] mirror
refused "mirror member of 65 units refused" ratio [mirror_with -ratio {65 2}] mirror
refused "mirror rows 0 refused" rows [mirror_with -rows 0] mirror
refused "mirror rows 3 refused" rows [mirror_with -rows 3] mirror
refused "mirror dummies 0 refused" dummies [mirror_with -dummies 0] mirror
refused "mirror dummies 5 refused" dummies [mirror_with -dummies 5] mirror

puts "mirror balance"
refused "mirror 1 1 in one row refused" ratio [mirror_with -ratio {1 1}] mirror
refused "mirror 1 4 4 in two rows refused" ratio [mirror_with -rows 2] mirror
refused "mirror 1 3 4 in one row refused" ratio [mirror_with -ratio {1 3 4}] mirror
accepted "mirror 2 4 4 in two rows accepted" [mirror_with -ratio {2 4 4} -rows 2] mirror
refused "mirror row too long for end taps" ring [mirror_with -ring none -ratio {8 8} -l 4] mirror
accepted "mirror long row with a body ring" [mirror_with -ratio {8 8} -l 4] mirror

puts "mirror garbled values"
refused "mirror ratio of text" ratio [mirror_with -ratio {one four}] mirror
refused "mirror ratio of 2.5" ratio [mirror_with -ratio {2.5 2}] mirror
refused "mirror ratio with a brace" ratio [mirror_with -ratio "1 \{4"] mirror
refused "mirror ratio empty" ratio [mirror_with -ratio {}] mirror
refused "mirror l 1u" l [mirror_with -l 1u] mirror
refused "mirror type q" type [mirror_with -type q] mirror
refused "mirror ring net on a drain" ringnet [mirror_with -ring ntap -ringnet D3] mirror
set code [catch {arrolay::mirror -type n -fingers 2} message]
report "mirror unknown parameter" [expr {$code == 1 && [string match "*-fingers*" $message]}] $message

# Member centroids in units: x from the row centre, y from the middle row
proc member_centroids {rows} {
    set sums [dict create]
    set y 0
    foreach letters $rows {
        set centre [expr {[llength $letters] / 2.0}]
        set x 0.5
        foreach letter $letters {
            dict lappend sums $letter [list [expr {$x - $centre}] [expr {$y - ([llength $rows] - 1) / 2.0}]]
            set x [expr {$x + 1}]
        }
        incr y
    }
    set centroids [dict create]
    dict for {letter points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set centroids $letter [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }
    return $centroids
}

proc centred {centroids} {
    dict for {letter point} $centroids {
        if {abs([lindex $point 0]) > 1e-9 || abs([lindex $point 1]) > 1e-9} {
            return 0
        }
    }
    return 1
}

puts "mirror arrangements"
foreach {ratio rows} {{1 4 4} 1 {2 2} 1 {4 8 4} 2 {1 2 2 2} 1 {2 4} 2 {3 2 2} 1 {6 2} 2} {
    set arrangement [arrolay::mirror_rows $ratio $rows]
    set counts [dict create]
    foreach letters $arrangement {
        foreach letter $letters {
            dict incr counts $letter
        }
    }
    set units [lmap index [lsort -integer [dict keys $counts]] {dict get $counts $index}]
    report "mirror $ratio in $rows rows keeps its units" [expr {$units eq $ratio}] $arrangement
    report "mirror $ratio in $rows rows shares one centroid" [centred [member_centroids $arrangement]] \
        "$arrangement: [member_centroids $arrangement]"
}
report "off-centre arrangement is caught" [expr {![centred [member_centroids {{2 1 2 2 3 3 3 3 2}}]]}] \
    [member_centroids {{2 1 2 2 3 3 3 3 2}}]
report "rows of unequal members are caught" [expr {![centred [member_centroids {{1 2} {2 2}}]]}] \
    [member_centroids {{1 2} {2 2}}]
report "interleave spreads 2 and 2" [expr {[arrolay::interleave {2 2}] eq {1 2 1 2}}] [arrolay::interleave {2 2}]
report "interleave spreads 1 and 3 either way" \
    [expr {[arrolay::interleave {1 3}] eq {2 1 2 2} && [arrolay::interleave {3 1}] eq {1 2 1 1}}] \
    "[arrolay::interleave {1 3}] and [arrolay::interleave {3 1}]"

puts "mirror against extraction"
set compared mirror_n_w1_l1_r1x4x4_rows1_d1_ptap
if {[catch {
    set drawn [netlist::subckt [file join $root build spice $compared.spice]]
    set extracted [netlist::subckt [extract_cell $compared]]
} message]} {
    report "extraction of $compared" 0 $message
} else {
    report "port order of $compared" [expr {[dict get $drawn ports] eq [dict get $extracted ports]}] \
        "written [dict get $drawn ports], extracted [dict get $extracted ports]"

    # Fingers of each output and their current directions, from the order of the diffusion nodes
    set fingers [dict create]
    set forward [dict create]
    foreach device [dict get $extracted devices] {
        lassign [dict get $device nodes] first gate second body
        if {$gate ne "G"} {
            continue
        }
        set drain [expr {$first eq "S" ? $second : $first}]
        dict incr fingers $drain
        dict incr forward $drain [expr {$first eq "S" ? 1 : 0}]
    }
    set expected {D1 2 D2 8 D3 8}
    set ok [expr {[dict size $fingers] == 3}]
    foreach {drain count} $expected {
        if {![dict exists $fingers $drain] || [dict get $fingers $drain] != $count} {
            set ok 0
        }
    }
    report "fingers of each output of $compared" $ok "extracted $fingers, expected $expected"
    set balanced 1
    dict for {drain count} $fingers {
        if {2 * [dict get $forward $drain] != $count} {
            set balanced 0
        }
    }
    report "equal current directions in each output of $compared" $balanced "source first $forward of $fingers"
}

puts "deep n-well limits"
set group {mirror -type n -w 1 -l 1 -ratio {1 2} -ring ptap}
accepted "well around an NMOS mirror accepted" [list -group $group] dnwell
accepted "well around an NMOS pair accepted" [list -group {pair -type n -ring ptap}] dnwell
accepted "well box accepted" {-box {0 0 10 10}} dnwell
refused "well around a PMOS mirror refused" group [list -group {mirror -type p -ring ptap}] dnwell
refused "well around a mirror with no ring refused" group [list -group {mirror -type n -ratio {1 2} -ring none}] dnwell
refused "well around a deep n-well pair refused" group [list -group {pair -type n -ring ptap -dnwell 1}] dnwell
refused "well around a ring refused" group [list -group {ring -kind ptap}] dnwell
refused "well with both box and group refused" box [list -group $group -box {0 0 1 1}] dnwell
refused "well with neither box nor group refused" box {} dnwell
refused "well with its p-well on its ring net refused" wellnet {-box {0 0 10 10} -wellnet DVDD} dnwell
refused "well around a group with another p-well net refused" wellnet [list -group $group -wellnet DVSS] dnwell
refused "well ring net on a group port refused" ringnet [list -group $group -ringnet S] dnwell
refused "well box of three values refused" box {-box {0 0 10}} dnwell
refused "well box garbled refused" box {-box {0 0 10 1O}} dnwell
refused "well box narrower than two li spaces refused" box {-box {0 0 0.335 10}} dnwell
accepted "well box of two li spaces accepted" {-box {0 0 0.34 10}} dnwell
refused "well group with a bad length refused" w [list -group {mirror -type n -w 0.1 -ring ptap}] dnwell

puts "deep n-well cells against extraction"
foreach cell [lsearch -all -inline $names dnwell_*] {
    if {[catch {netlist::subckt [extract_cell $cell]} netlist]} {
        report "one body net in $cell" 0 $netlist
        continue
    }
    set bodies [lsort -unique [lmap device [dict get $netlist devices] {lindex [dict get $device nodes] end}]]
    report "one body net in $cell" [expr {$bodies eq "B" && [llength [dict get $netlist devices]] > 0}] "bodies $bodies"
    report "ring net apart from the p-well in $cell" \
        [expr {[lindex [dict get $netlist ports] end] eq "DVDD" && "B" in [dict get $netlist ports]}] \
        [dict get $netlist ports]
}

# No sign-off run takes a cell without devices, so Magic's own DRC and extraction stand in
puts "deep n-well box in Magic"
set log [file join $root build test-well.log]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {[catch {exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" tests/well_box.tcl} sh $root $magicrc >& $log} message]} {
    report "Magic runs the well box" 0 "see $log"
} else {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set drc ""
    set probe ""
    regexp {well box: drc (\S+)} $text -> drc
    regexp {well box: probe drc (\S+)} $text -> probe
    report "Magic DRC finds the probe error" [expr {[string is integer -strict $probe] && $probe > 0}] "probe $probe"
    report "well box clean in Magic DRC" [expr {$drc eq "0"}] "drc '$drc', see $log"
    set path [file join $root build test-well dnwell_box_0_0_6_4.spice]
    if {[catch {netlist::subckt $path} netlist]} {
        report "well box extracts" 0 $netlist
    } else {
        report "well box keeps DVDD and DVSS apart" [expr {[dict get $netlist ports] eq {DVDD DVSS}}] \
            [dict get $netlist ports]
    }
}
