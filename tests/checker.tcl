# Layout checker tests

set checker_script [file join $root checker check.tcl]
set checker_cases [file join $root tests cases]
set checker_rules {centroid dummies orientation ring metal wells match}

# Run the checker on two case files, return the exit code and the output lines
proc checker_run {facts match} {
    global checker_script checker_cases
    set paths [lmap name [list $facts $match] {file join $checker_cases $name}]
    set code 0
    if {[catch {exec tclsh $checker_script {*}$paths 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list -1 [list $output]]
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [split $output \n]]
}

proc checker_cell {lines} {
    set cell ""
    regexp {^check: (\S+)$} [lindex $lines 0] -> cell
    return $cell
}

# Expect exit 0, every rule of every group passing and the passes line
proc checker_pass {name facts match groups} {
    global checker_rules
    lassign [checker_run $facts $match] code lines
    set cell [checker_cell $lines]
    set ok [expr {$code == 0 && $cell ne "" && [lindex $lines end] eq "check: $cell passes"}]
    set missing {}
    foreach group $groups {
        foreach rule $checker_rules {
            if {[lsearch -glob $lines "$rule $group: pass, *"] < 0} {
                lappend missing "$rule $group"
            }
        }
    }
    if {[llength $missing] || [llength [lsearch -all -glob $lines FAIL*]]} {
        set ok 0
    }
    report "checker $name" $ok "exit $code, not passing: $missing; [join $lines { | }]"
}

# Expect exit 1, a FAIL line of the rule and group that matches the pattern, and the number of failing rules
proc checker_fail {name facts match rule group pattern failures} {
    lassign [checker_run $facts $match] code lines
    set cell [checker_cell $lines]
    set found [lsearch -glob $lines "FAIL $rule $group: $pattern"]
    set ok [expr {$code == 1 && $found >= 0 && [lindex $lines end] eq "check: $cell fails $failures rules"}]
    report "checker $name" $ok "exit $code, expected FAIL $rule $group: $pattern; [join $lines { | }]"
}

# Expect exit 2, one ERROR line that matches the pattern and no rule judged
proc checker_error {name facts match pattern} {
    lassign [checker_run $facts $match] code lines
    set ok [expr {$code == 2 && [llength $lines] == 1 && [string match "ERROR: $pattern" [lindex $lines 0]]}]
    report "checker $name" $ok "exit $code, expected ERROR: $pattern; [join $lines { | }]"
}

puts "checker passes"
checker_pass "abba PMOS pair with a closed p-tap ring" layout_pair_p.facts layout_pair_p.match pair
checker_pass "NMOS pair in a deep n-well" layout_pair_dnw.facts layout_pair_dnw.match pair
checker_pass "centroids 4.986 nm apart" layout_centroid_substep.facts layout_centroid.match pair
checker_pass "metal only touching a gate" layout_metal_touch.facts layout_pair_p.match pair

puts "checker rules just past their limits"
checker_fail "centroids one grid step apart" layout_centroid_step.facts layout_centroid.match \
    centroid pair "*spread x 5.000 (M1 M2)*" 1
checker_fail "centroids one grid step apart the other way" layout_centroid_reverse.facts layout_centroid.match \
    centroid pair "*spread x 5.000 (M1 M2)*" 1
checker_fail "centroids one grid step apart on y" layout_centroid_y.facts layout_centroid.match \
    centroid pair "*spread x 0.000 (M1 M2), y 5.000 (M1 M2)*" 1
checker_fail "centroid outlier first of three" layout_outlier_first.facts layout_mirror.match \
    centroid mirror "*spread x 5.000 (M1 M2)*" 1
checker_fail "centroid outlier last of three" layout_outlier_last.facts layout_mirror.match \
    centroid mirror "*spread x 5.000 (M1 M3)*" 1
checker_fail "ring with a one-step gap" layout_ring_gap.facts layout_pair_p.match \
    ring pair "*ptap AVSS: open*" 1
checker_fail "ring without a contact on one side" layout_ring_uncontacted.facts layout_pair_p.match \
    ring pair "*no contacted tap on the right side*" 1
checker_fail "dummy of another L" layout_dummy_l.facts layout_pair_p.match \
    dummies pair "*left dummy g1 L 510*" 1
checker_fail "dummy at another pitch" layout_dummy_pitch.facts layout_pair_p.match \
    dummies pair "*left dummy g1 at 895 from g2, pitch 890*" 1
checker_fail "dummy gate off the source net" layout_dummy_gate.facts layout_pair_p.match \
    dummies pair "*right dummy g10 gate on a_1680_226#, source S*" 1
checker_fail "metal over a gate by one step" layout_metal_over.facts layout_pair_p.match \
    metal pair "*o1 li1 over g2 by 5 x 880 nm*" 1
checker_fail "metal over a dummy by one step" layout_metal_dummy.facts layout_pair_p.match \
    metal pair "*o1 metal1 over g10 by 5 x 1000 nm*" 1
checker_fail "finger of the wrong current direction" layout_direction.facts layout_pair_p.match \
    orientation pair "*M1 3 left 1 right*" 1
checker_fail "PMOS in an n-well on AVDD" layout_nwell_avdd.facts layout_pair_p.match \
    wells pair "*finger g4 body AVDD, well B*" 1
checker_fail "substrate tap on the wrong net" layout_substrate_net.facts layout_pair_p.match \
    wells pair "*substrate tap t23 on DVSS, ground AVSS*" 1
checker_fail "p-well tap on the wrong net" layout_pwell_tap.facts layout_pair_dnw.match \
    wells pair "*p-well tap t9 on DVSS, p-well B*" 1
checker_fail "deep n-well ring and p-well on one net" layout_dnwell_short.facts layout_dnwell_short.match \
    wells pair "*dnwell line DVDD DVDD puts ring and p-well on one net*" 1
checker_fail "deep n-well shorted in the layout only" layout_dnwell_short.facts layout_pair_dnw.match \
    wells pair "*deep n-well d1 p-well DVDD, dnwell line says B*" 2
checker_fail "deep n-well without its dnwell line" layout_pair_dnw.facts layout_dnwell_undeclared.match \
    wells pair "*0 dnwell lines for 1 deep n-wells*" 1
checker_fail "match naming a net the layout lacks" layout_pair_dnw.facts layout_net_missing.match \
    match pair "GND not in the layout" 1
checker_fail "member without fingers" layout_pair_p.facts layout_member_absent.match \
    centroid pair "M2 has no fingers" 2

puts "checker unreadable inputs"
checker_error "missing facts" layout_missing.facts layout_pair_p.match "facts file *layout_missing.facts can't be read*"
checker_error "missing match" layout_pair_p.facts layout_missing.match "match file *layout_missing.match can't be read*"
checker_error "empty facts" layout_error_empty.facts layout_pair_p.match "*holds no record"
checker_error "facts without end line" layout_error_noend.facts layout_pair_p.match "*has no end line"
checker_error "end counts disagree" layout_error_count.facts layout_pair_p.match "*end counts gates 11, the file holds 10"
checker_error "record after the end line" layout_error_after_end.facts layout_pair_p.match "*'tap' after the end line"
checker_error "unknown record" layout_error_record.facts layout_pair_p.match "*unknown record 'label'"
checker_error "fields in the wrong order" layout_error_order.facts layout_pair_p.match "*'axis' where 'type' belongs"
checker_error "field missing" layout_error_fields.facts layout_pair_p.match "*22 fields after the keyword, expected 24"
checker_error "coordinate not an integer" layout_error_integer.facts layout_pair_p.match "*'4450.0' is not an integer"
checker_error "rect with x1 = x2" layout_error_rect.facts layout_pair_p.match "*needs x1 < x2 and y1 < y2"
checker_error "unknown type" layout_error_type.facts layout_pair_p.match "*'q' is not one of p, n"
checker_error "unknown axis" layout_error_axis.facts layout_pair_p.match "*'z' is not one of x, y"
checker_error "unknown region" layout_error_region.facts layout_pair_p.match "*'pwell' is not one of *"
checker_error "unknown kind" layout_error_kind.facts layout_pair_p.match "*'ptab' is not one of ptap, ntap"
checker_error "gate size against its rect" layout_error_size.facts layout_pair_p.match "*gate g5 has w 1000 l 505*"
checker_error "duplicate ID" layout_error_duplicate.facts layout_pair_p.match "*duplicate ID g4"
checker_error "over naming an unknown gate" layout_error_over.facts layout_pair_p.match "*unknown gate g11"
checker_error "cells differ" layout_error_cell.facts layout_pair_p.match "facts name cell *, match names cell *"
checker_error "match keyword unknown" layout_pair_p.facts layout_error_keyword.match "*unknown keyword 'pin'"
checker_error "match member of an undeclared group" layout_pair_p.facts layout_error_undeclared.match "*undeclared group pairs"
checker_error "match group without members" layout_pair_p.facts layout_error_nomember.match "*group spare has no member"
checker_error "match without a group" layout_pair_p.facts layout_error_nogroup.match "*declares no group"
checker_error "match well on a type n group" layout_pair_p.facts layout_error_nwell.match "*well on the type n group pair"
checker_error "match type p group without a well" layout_pair_p.facts layout_error_nowell.match "*type p group pair has no well line"
checker_error "match member line short" layout_pair_p.facts layout_error_fields.match "*6 fields after the keyword, expected 8"
checker_error "match member named twice" layout_pair_p.facts layout_error_twice.match "*member M1 twice in group pair"
checker_error "match without its cell line" layout_pair_p.facts layout_error_nocell.match "*not cell"

# The procs judge directly, without a subprocess
puts "checker closed loop on the grid"
source $checker_script
set frame {{-100 -100 1100 0} {-100 1000 1100 1100} {-100 0 0 1000} {1000 0 1100 1000}}
report "checker ring frame is closed" [checker::enclosed $frame {0 0 1000 1000}] $frame
set split {{-100 -100 1100 0} {-100 1000 1100 1100} {-100 0 0 1000} {1000 0 1100 500} {1000 505 1100 1000}}
report "checker ring with a 5 nm slit is open" [expr {![checker::enclosed $split {0 0 1000 1000}]}] $split
set corner {{-100 -100 1000 0} {-100 1000 1000 1100} {-100 0 0 1000} {1000 0 1100 1100}}
report "checker ring joined only at a corner is open" [expr {![checker::enclosed $corner {0 0 1000 1000}]}] $corner
set inside {{200 200 300 300}}
report "checker taps inside the box enclose nothing" [expr {![checker::enclosed $inside {0 0 1000 1000}]}] $inside

# Centroids of two swept pairs against a hand figure from the drawn pitch
puts "checker centroids of swept cells by hand"
proc checker_centroids {cell} {
    global root checker_script
    set facts [file join $root build facts $cell.facts]
    set match [file join $root layout $cell.match]
    catch {exec tclsh $checker_script $facts $match 2>@1} output
    set line [lsearch -inline -glob [split $output \n] "centroid pair: *"]
    set centroids [dict create]
    foreach {all member x y} [regexp -all -inline {(M[0-9]+) at (-?[0-9.]+) (-?[0-9.]+)} $line] {
        dict set centroids $member [list $x $y]
    }
    return $centroids
}

proc checker_hand {name cell x y} {
    set centroids [checker_centroids $cell]
    set ok [expr {[dict size $centroids] == 2}]
    dict for {member point} $centroids {
        lassign $point cx cy
        if {abs($cx - $x) > 0.5 || abs($cy - $y) > 0.5} {
            set ok 0
        }
    }
    report "checker $name" $ok "hand $x $y, checker $centroids"
}

# Fingers start one diffusion region in and repeat at L plus that region
set region [expr {2 * [arrolay::rule licon_gate] + [arrolay::rule licon]}]
set pitch [expr {500 + $region}]
set finger_x [expr {$region + 500 / 2.0}]

# One row of dummy, A A B B B B A A, dummy: both devices centre on finger 4.5
checker_hand "abba pair centroids equal the hand figure" pair_p_w1_l0p5_u2_abba_d1_ptap \
    [expr {$finger_x + 4.5 * $pitch}] 500

# Two rows, A A B B over B B A A: centre on finger 2.5, halfway between the rows
set gate_row [expr {1000 + [arrolay::rule pc_offset] + [arrolay::rule licon] / 2}]
set top [expr {$gate_row + 2 * [arrolay::rule bus_pitch] + [arrolay::rule bus_width] / 2}]
set second_row [expr {2 * $top + 1000 + [arrolay::rule bus_pitch]}]
checker_hand "cross pair centroids equal the hand figure" pair_p_w1_l0p5_u2_cross_d1_ntap \
    [expr {$finger_x + 2.5 * $pitch}] [expr {$second_row / 2.0}]
