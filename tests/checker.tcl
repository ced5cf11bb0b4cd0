# Layout checker tests

set checker_script [file join $root checker check.tcl]
set checker_cases [file join $root tests cases]
set checker_rules {centroid units dummies orientation ring metal wells match}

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
checker_fail "centroids 4.986 nm apart, rows of two widths" layout_centroid_substep.facts layout_centroid.match \
    units pair "no size holds most member fingers: W 1790 L 500 (g2 g3 g4 g5), W 1780 L 500 (g8 g9 g10 g11)" 1
lassign [checker_run layout_centroid_substep.facts layout_centroid.match] code lines
report "checker centroids 4.986 nm apart pass centroid" \
    [expr {[lsearch -glob $lines "centroid pair: pass, *spread x 4.986 (M1 M2)*"] >= 0}] [join $lines { | }]
checker_pass "metal only touching a gate" layout_metal_touch.facts layout_pair_p.match pair

puts "checker rules just past their limits"
checker_fail "centroids one grid step apart" layout_centroid_step.facts layout_centroid.match \
    centroid pair "*spread x 5.000 (M1 M2)*" 2
checker_fail "centroids one grid step apart the other way" layout_centroid_reverse.facts layout_centroid.match \
    centroid pair "*spread x 5.000 (M1 M2)*" 2
checker_fail "centroids one grid step apart on y" layout_centroid_y.facts layout_centroid.match \
    centroid pair "*spread x 0.000 (M1 M2), y 5.000 (M1 M2)*" 2
checker_fail "centroid outlier first of three" layout_outlier_first.facts layout_mirror.match \
    centroid mirror "*spread x 5.000 (M1 M2)*" 2
checker_fail "centroid outlier last of three" layout_outlier_last.facts layout_mirror.match \
    centroid mirror "*spread x 5.000 (M1 M3)*" 2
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
checker_pass "second dummy beyond the first" layout_dummy_outer.facts layout_pair_p.match pair
checker_fail "metal over the second dummy by one step" layout_metal_outer.facts layout_pair_p.match \
    metal pair "*o1 metal1 over g11 by 5 x 1000 nm*" 1
checker_pass "metal over a gate one step past the dummy pitch" layout_metal_beyond.facts layout_pair_p.match pair
checker_fail "dummy one step out of line" layout_dummy_shifted.facts layout_pair_p.match \
    dummies pair "*right dummy g10 spans 5 to 1005 across the row, finger g9 0 to 1000*" 1
checker_fail "NMOS body in the substrate off the ground net" layout_centroid_substep.facts layout_centroid_noground.match \
    wells pair "*finger g2 body VSUB in the substrate, ground AVSS*" 2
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
checker_fail "two members claiming the same fingers" layout_pair_p.facts layout_shared.match \
    centroid pair "M1 and M3 share g2 g3 g8 g9" 1
checker_fail "ring contacted on one side only by a tap outside it" layout_ring_contact_outside.facts \
    layout_pair_p.match ring pair "*ptap AVSS: no contacted tap on the right side of its loop" 1
checker_fail "ring contacted on one side only by a tap inside it" layout_ring_contact_inside.facts \
    layout_pair_p.match ring pair "*ptap AVSS: no contacted tap on the right side of its loop" 1
checker_fail "metal over a dummy whose over record names a gate outside the group" layout_metal_named.facts \
    layout_pair_p.match metal pair "o1 metal1 over g10 by 5 x 1000 nm" 1
checker_fail "two deep n-wells matching one dnwell line" layout_dnwell_twice.facts layout_dnwell_twice.match \
    wells pair "deep n-well d2 p-well B, dnwell line says B2" 1
checker_fail "two deep n-wells on the ring net of one dnwell line" layout_dnwell_twice.facts \
    layout_dnwell_twice_ring.match wells pair "deep n-well d2 ring DVDD p-well B, its dnwell line matches another*" 2

puts "checker passes on MiM and resistor groups"
checker_pass "MiM array of 5 x 5 with a dummy ring" layout_mim.facts layout_mim.match caps
checker_pass "MiM centroids 3.75 nm apart" layout_mim_substep.facts layout_mim.match caps
checker_pass "MiM array declared without dummies" layout_mim_none.facts layout_mim_none.match caps
checker_pass "resistor row of parallel groups" layout_res_parallel.facts layout_res_parallel.match resistors
checker_pass "resistor row of series groups" layout_res_series.facts layout_res_series.match resistors
lassign [checker_run layout_mim_none.facts layout_mim_none.match] code lines
report "checker MiM dummies none declared" [expr {"dummies caps: pass, none declared" in $lines}] [join $lines { | }]
lassign [checker_run layout_mim.facts layout_mim.match] code lines
report "checker MiM orientation and metal not applicable" \
    [expr {"orientation caps: pass, not applicable to MiM units" in $lines &&
        "metal caps: pass, not applicable to MiM units" in $lines}] [join $lines { | }]
lassign [checker_run layout_res_series.facts layout_res_series.match] code lines
report "checker resistor metal not applicable" \
    [expr {"metal resistors: pass, not applicable to resistor bodies" in $lines}] [join $lines { | }]

puts "checker MiM and resistor rules just past their limits"
checker_fail "MiM centroids one grid step apart" layout_mim_step.facts layout_mim.match \
    centroid caps "*spread x 5.000 (Cf Cinj)*" 1
checker_fail "MiM centroids one grid step apart the other way" layout_mim_step_reverse.facts layout_mim.match \
    centroid caps "*spread x 5.000 (Cf Cinj)*" 1
checker_fail "MiM row-end dummy of another W" layout_mim_dummy_w.facts layout_mim.match \
    dummies caps "*row y -41200 -31200: left dummy m11 W 9990, unit m12 10000*" 1
checker_fail "MiM dummy with its top on a member net" layout_mim_dummy_top.facts layout_mim.match \
    dummies caps "*row y -41200 -31200: no unit beyond the right end*" 2
checker_fail "MiM dummy with its top off the bottom plate" layout_mim_dummy_float.facts layout_mim.match \
    dummies caps "*right dummy m15 top on a_9600_n7240#, bottom BOT*" 1
checker_fail "MiM stray unit beside an array without dummies" layout_mim_none_stray.facts layout_mim_none.match \
    dummies caps "none declared, but *unit m5 of the members' size beyond the right end*" 1
checker_fail "MiM members claiming the same units" layout_mim.facts layout_mim_shared.match \
    centroid caps "Cf and Cf2 share m8 m12 m14 m18" 1
checker_fail "MiM centroid outlier first of three" layout_mim_outlier_first.facts layout_mim_outlier.match \
    centroid caps "*spread x 9600.000 (A B)*" 1
checker_fail "MiM centroid outlier last of three" layout_mim_outlier_last.facts layout_mim_outlier.match \
    centroid caps "*spread x 9600.000 (A C)*" 1
checker_fail "resistor series chain broken" layout_res_broken.facts layout_res_series.match \
    centroid resistors "R1 path from A1 does not reach B1" 2
checker_fail "resistor group whose only path is broken" layout_res_broken.facts layout_res_broken_r1.match \
    wells resistors "no member units in the layout (R1 path from A1 does not reach B1)" 7
checker_fail "resistor dummy of another L" layout_res_dummy_l.facts layout_res_parallel.match \
    dummies resistors "*right dummy r11 L 9850, body r10 9840*" 1
checker_fail "resistor dummy at another axis" layout_res_axis.facts layout_res_parallel.match \
    orientation resistors "axes x and y*" 2
checker_fail "resistor unit at another axis" layout_res_axis_unit.facts layout_res_parallel.match \
    orientation resistors "axes x and y*" 3
checker_fail "resistor body off the ground net" layout_res_body.facts layout_res_parallel.match \
    wells resistors "*body r5 on AVSS, ground SUB*" 1
checker_fail "resistor ring without its right side" layout_res_ring_open.facts layout_res_parallel.match \
    ring resistors "*ptap SUB: open*" 1
checker_fail "resistor centroid outlier first of three" layout_res_outlier_first.facts layout_res_outlier.match \
    centroid resistors "*spread x 2490.000 (R1 R2)*" 1
checker_fail "resistor centroid outlier last of three" layout_res_outlier_last.facts layout_res_outlier.match \
    centroid resistors "*spread x 2490.000 (R1 R3)*" 1

puts "checker units one step off the members' size"
checker_pass "resistor string of seven series bodies" layout_res_string.facts layout_res_string.match resistors
checker_fail "gate finger 5 nm longer inside the row" layout_units_gate_l.facts layout_pair_p.match \
    units pair "finger g5 W 1000 L 505, members W 1000 L 500" 2
checker_fail "gate finger 5 nm longer on each side" layout_units_gate_l_both.facts layout_pair_p.match \
    units pair "finger g5 W 1000 L 510, members W 1000 L 500" 1
checker_fail "gate finger 5 nm narrower inside the row" layout_units_gate_w.facts layout_pair_p.match \
    units pair "finger g5 W 995 L 500, members W 1000 L 500" 1
checker_fail "resistor body 5 nm shorter inside the row" layout_units_res_step.facts layout_res_string.match \
    units resistors "body r6 W 350 L 19835, members W 350 L 19840" 1
checker_fail "resistor body 1000 nm shorter inside the row" layout_units_res_micron.facts layout_res_string.match \
    units resistors "body r6 W 350 L 18840, members W 350 L 19840" 1
checker_fail "resistor body 5 nm shorter first in the row" layout_units_res_first.facts layout_res_string.match \
    units resistors "body r3 W 350 L 19835, members W 350 L 19840" 2
checker_fail "resistor body 5 nm shorter last in the row" layout_units_res_last.facts layout_res_string.match \
    units resistors "body r9 W 350 L 19835, members W 350 L 19840" 2
checker_fail "MiM unit 5 nm narrower first in the array" layout_units_mim_first.facts layout_mim_none.match \
    units caps "unit m1 W 29995 L 30000, members W 30000 L 30000" 1
checker_fail "MiM unit 5 nm narrower last in the array" layout_units_mim_last.facts layout_mim_none.match \
    units caps "unit m4 W 29995 L 30000, members W 30000 L 30000" 1
checker_fail "MiM units of two sizes, two of each" layout_units_mim_tie.facts layout_mim_none.match \
    units caps "no size holds most member units: W 29995 L 30000 (m1 m2), W 30000 L 30000 (m3 m4)" 1

puts "checker core dummies of a MiM array without a ring"
checker_pass "MiM array of 9 x 3 with seven core dummies" layout_mim_core.facts layout_mim_core.match caps
checker_fail "MiM core dummies declared none" layout_mim_core.facts layout_mim_core_none.match \
    dummies caps "none declared, but *unit m1 of the members' size beyond the bottom end*" 1
checker_fail "MiM core declared on a full array" layout_mim_none.facts layout_mim_none_core.match \
    dummies caps "core declared, but every unit on the group's lines is a member unit" 1
checker_fail "MiM core dummy 5 nm narrower inside the row" layout_core_small.facts layout_mim_core.match \
    dummies caps "*core dummy m14 W 29570 L 11045, members W 29575 L 11045*" 1
checker_fail "MiM core dummy 5 nm shorter beyond the column end" layout_core_small_end.facts layout_mim_core.match \
    dummies caps "*core dummy m27 W 29575 L 11040, members W 29575 L 11045*" 1
checker_fail "MiM core dummy 5 nm off the row pitch" layout_core_pitch.facts layout_mim_core.match \
    dummies caps "*row y -64825 -53780: core dummy m14 at 30780 from m13, pitch 30775*" 1
checker_fail "MiM core dummy 5 nm off the column pitch beyond the end" layout_core_pitch_end.facts \
    layout_mim_core.match dummies caps "*column x 30775 60350: core dummy m26 at 13450 from m23, pitch 13445*" 1
checker_fail "MiM core dummy with its top on a member net" layout_core_top.facts layout_mim_core.match \
    dummies caps "*core dummy m27 has no core dummy at its point-symmetric place*" 1
checker_fail "MiM core dummy with its top off the bottom plate" layout_core_float.facts layout_mim_core.match \
    dummies caps "*core dummy m14 top on a_45560_n59300#, bottom BOT*" 1
checker_fail "MiM centre core dummy with its top on a member net" layout_core_top_centre.facts \
    layout_mim_core.match dummies caps "core declared, but Cb has 21 units, its member line says units 20,\
    and the centre unit m14 is on Cb although an even count leaves the centre free" 1
lassign [checker_run layout_mim_core.facts layout_mim_core.match] code lines
report "checker MiM core dummies and unit count named" [expr {"dummies caps: pass, core declared, 7 core dummies\
    m1 m2 m3 m14 m25 m26 m27 of W 29575 L 11045, rows pitch 30775, columns pitch 13445, symmetric about\
    45562.5 -59302.5; units as declared: Cb 20" in $lines}] [join $lines { | }]

puts "checker MiM dummies off every member line"
checker_pass "MiM array of 3 x 3 with core dummies off every member line" layout_mim_core_offline.facts \
    layout_mim_core_offline.match caps
lassign [checker_run layout_mim_core_offline.facts layout_mim_core_offline.match] code lines
report "checker MiM core dummies off every member line named" \
    [expr {[lsearch -glob $lines "dummies caps: pass, core declared, 7 core dummies m1 m2 m3 m5 m7 m8 m9 of *"] >= 0}] \
    [join $lines { | }]
checker_fail "MiM core dummy off every member line 5 nm narrower" layout_core_offline_small.facts \
    layout_mim_core_offline.match dummies caps "core declared, but core dummy m2 W 1995 L 2000, members W 2000 L 2000;*" 1
checker_fail "MiM core dummy off every member line 5 nm off the pitch" layout_core_offline_pitch.facts \
    layout_mim_core_offline.match dummies caps \
    "core declared, but core dummy m2 at x 4205, off the grid of member centres at x 4200, pitch 3200;*" 1
checker_fail "MiM core dummy off every member line with its top on a stray net" layout_core_offline_float.facts \
    layout_mim_core_offline.match dummies caps "core declared, but core dummy m2 top on a_4200_n9800#, bottom BOT" 1
checker_fail "MiM core dummy on no member column 5 nm off across its row" layout_core_offline_across.facts \
    layout_mim_core_offline.match dummies caps \
    "core declared, but core dummy m5 at y -5395, off the grid of member centres at y -5400, pitch 4400;*" 1
checker_pass "MiM array of 3 x 1 with a centre core dummy" layout_mim_column.facts layout_mim_column.match caps
checker_fail "MiM core dummy of a single column 5 nm off across it" layout_mim_column_across.facts \
    layout_mim_column.match dummies caps \
    "core declared, but core dummy m2 at x 1005, off the grid of member centres at x 1000;*" 1
lassign [checker_run layout_mim.facts layout_mim.match] code lines
report "checker MiM ring dummies off the line ends named" [expr {[lsearch -glob $lines "dummies caps: pass, *;\
    12 dummies off the line ends m1 m2 m4 m5 m6 m10 m16 m20 m21 m22 m24 m25 of W 10000 L 10000 on the grid\
    of member centres"] >= 0}] [join $lines { | }]
checker_fail "MiM ring corner dummy 5 nm narrower" layout_mim_corner_small.facts layout_mim.match \
    dummies caps "dummy m1 W 9995 L 10000, members W 10000 L 10000;*" 1
checker_fail "MiM ring corner dummy 5 nm off the pitch" layout_mim_corner_pitch.facts layout_mim.match \
    dummies caps "dummy m1 at x 5005, off the grid of member centres at x 5000, pitch 11200" 1
checker_fail "MiM ring corner dummy with its top on a stray net" layout_mim_corner_float.facts layout_mim.match \
    dummies caps "dummy m1 top on a_5000_n5000#, bottom BOT" 1
checker_fail "MiM ring corner dummy with both plates on a stray net" layout_mim_corner_bottom.facts \
    layout_mim.match dummies caps "dummy m1 on VREF, member bottom BOT" 1
checker_fail "MiM row-end dummy 5 nm off across its row" layout_mim_dummy_across.facts layout_mim.match \
    dummies caps "dummy m11 at y -36195, off the grid of member centres at y -36200, pitch 15600" 1
checker_fail "MiM ring dummy second beyond a row end 5 nm narrower" layout_mim_second_small.facts \
    layout_mim.match dummies caps "dummy m6 W 9995 L 10000, members W 10000 L 10000;*" 1
checker_fail "MiM unit of the members' size off the lines of an array declared without dummies" \
    layout_mim_none_diagonal.facts layout_mim_none.match dummies caps \
    "none declared, but unit m5 of the members' size off the group's lines" 1
checker_pass "MiM unit 5 nm narrower off the lines of an array declared without dummies" \
    layout_mim_none_diagonal_small.facts layout_mim_none.match caps

puts "checker MiM unit counts"
checker_pass "MiM array of 5 x 5 with unit counts" layout_mim.facts layout_mim_units.match caps
checker_fail "MiM core count one more than found" layout_mim_core.facts layout_mim_core_more.match \
    dummies caps "core declared, but Cb has 20 units, its member line says units 21" 1
checker_fail "MiM core count one less than found" layout_mim_core.facts layout_mim_core_less.match \
    dummies caps "core declared, but Cb has 20 units, its member line says units 19" 1
checker_fail "MiM first member count one more than found" layout_mim_none.facts layout_mim_units_a_more.match \
    dummies caps "none declared, but A has 2 units, its member line says units 3" 1
checker_fail "MiM second member count one more than found" layout_mim_none.facts layout_mim_units_b_more.match \
    dummies caps "none declared, but B has 2 units, its member line says units 3" 1
checker_fail "MiM first member count one less than found" layout_mim_none.facts layout_mim_units_a_less.match \
    dummies caps "none declared, but A has 2 units, its member line says units 1" 1
checker_fail "MiM second member count one less than found" layout_mim_none.facts layout_mim_units_b_less.match \
    dummies caps "none declared, but B has 2 units, its member line says units 1" 1
checker_fail "MiM even count on the centre unit" layout_mim.facts layout_mim_units_cinj_more.match \
    dummies caps "Cinj has 1 unit, its member line says units 2, and the centre unit m13 is on Cinj although\
    an even count leaves the centre free" 1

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
checker_error "integer past 64 bits" layout_error_bignum.facts layout_pair_p.match \
    "*end counts gates -18446744073709551606, the file holds 10"
checker_error "p-tap in region nwell" layout_error_tap_region.facts layout_pair_p.match "*tap t23 is a ptap in region nwell"
checker_error "PMOS in region dnpwell" layout_error_gate_region.facts layout_pair_p.match \
    "*gate g4 of type p in region dnpwell, which only an NMOS has"
checker_error "region dnpwell outside every deep n-well" layout_error_dnpwell.facts layout_dnwell_undeclared.match \
    "*line 5: gate g1 in region dnpwell lies in no deep n-well"
checker_error "region substrate inside a deep n-well" layout_error_tap_inside.facts layout_pair_dnw.match \
    "*tap t1 in region substrate lies in deep n-well d1"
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

puts "checker unreadable MiM and resistor inputs"
checker_error "mim fields in the wrong order" layout_error_mim.facts layout_mim_none.match "*'bottom' where 'top' belongs"
checker_error "mim ID of a resistor" layout_error_mim_id.facts layout_mim_none.match "*'r3' is not an ID of the form mN"
checker_error "end counts of MiM units disagree" layout_error_mim_count.facts layout_mim_none.match \
    "*end counts mims 5, the file holds 4"
checker_error "end line without MiM and resistor counts" layout_error_end_short.facts layout_mim_none.match \
    "*end record: 8 fields after the keyword, expected 12"
checker_error "res record without its body net" layout_error_res.facts layout_res_series.match \
    "*res record: 16 fields after the keyword, expected 18"
checker_error "res size against its rect" layout_error_res_size.facts layout_res_series.match "*res r4 has w 2850 l 4845*"
checker_error "res unknown axis" layout_error_res_axis.facts layout_res_series.match "*'z' is not one of x, y"
checker_error "match MiM member in transistor form" layout_mim_none.facts layout_error_member_mim.match \
    "*member line: 8 fields after the keyword, expected 6"
checker_error "match resistor member in MiM form" layout_res_series.facts layout_error_member_res.match \
    "*member line: 6 fields after the keyword, expected 5"
checker_error "match resistor member keyword" layout_res_series.facts layout_error_ends.match "*'end' where 'ends' belongs"
checker_error "match dummies none on a transistor group" layout_pair_p.facts layout_error_dummies_type.match \
    "*dummies none on the type p group pair"
checker_error "match dummies of an undeclared group" layout_mim_none.facts layout_error_dummies_undeclared.match \
    "*dummies of the undeclared group capacitors"
checker_error "match dummies other than none" layout_mim_none.facts layout_error_dummies_word.match "*'0' is not one of none, core"
checker_error "match dummies none twice" layout_mim_none.facts layout_error_dummies_twice.match "*a second dummies line for group caps"
checker_error "match well on a MiM group" layout_mim_none.facts layout_error_well_mim.match "*well on the type mim group caps"
checker_error "match dummies garbled" layout_mim_core.facts layout_error_dummies_garbled.match \
    "*dummies line: 'cores' is not one of none, core"
checker_error "match dummies core with a word after it" layout_mim_core.facts layout_error_dummies_extra.match \
    "*dummies line: 3 fields after the keyword, expected 2"
checker_error "match dummies core on a resistor group" layout_res_string.facts layout_error_dummies_core_res.match \
    "*dummies core on the type res group resistors"
checker_error "match MiM count garbled" layout_mim_none.facts layout_error_units_garbled.match \
    "*member line: '2O' is not a whole number from 1"
checker_error "match MiM count of zero" layout_mim_none.facts layout_error_units_zero.match \
    "*member line: '0' is not a whole number from 1"
checker_error "match MiM count negative" layout_mim_none.facts layout_error_units_negative.match \
    "*member line: '-2' is not a whole number from 1"
checker_error "match MiM count missing after units" layout_mim_none.facts layout_error_units_missing.match \
    "*member line: 7 fields after the keyword, expected 8"
checker_error "match MiM count after another word" layout_mim_none.facts layout_error_units_word.match \
    "*member line: 8 fields after the keyword, expected 6"
checker_error "match count on a resistor member" layout_res_series.facts layout_error_units_res.match \
    "*member line: 7 fields after the keyword, expected 5"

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
set groups [checker::joined {{0 0 10 10} {10 10 20 20}}]
report "checker taps meeting at a corner stay apart" [expr {$groups eq {0 1}}] $groups
set groups [checker::joined {{0 0 10 10} {10 5 20 20} {30 0 40 10}}]
report "checker taps sharing a stretch of edge join" [expr {$groups eq {{0 1} 2}}] $groups
set groups [checker::joined {{0 0 10 10} {30 0 40 10} {5 5 35 6}}]
report "checker overlapping taps join" [expr {$groups eq {{0 1 2}}}] $groups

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

# Match files of the passive arrays, read back by the checker
puts "checker match files of MiM and resistor arrays"
set lines [arrolay::caparray_match [arrolay::caparray_check {-w 30 -l 30 -rows 2 -columns 2 -groups {A 2 B 2} -dummies 0}]]
report "checker MiM match without dummies declares none" \
    [expr {[lrange $lines 1 end] eq [list "cell caparray_w30_l30_r2_c2_A2_B2_d0" "group caps type mim" \
        "member caps A top A bottom BOT units 2" "member caps B top B bottom BOT units 2" "dummies caps none"]}] \
    [join $lines { | }]
set lines [arrolay::caparray_match [arrolay::caparray_check {-w 2 -l 5 -rows 3 -columns 4 -groups {C 12} -dummies 1 -bottom VREF}]]
report "checker MiM match with dummies on its own bottom plate" \
    [expr {[lrange $lines 2 end] eq [list "group caps type mim" "member caps C top C bottom VREF units 12"]}] \
    [join $lines { | }]
set lines [arrolay::resarray_match [arrolay::resarray_check {-w 0.35 -l 2 -units 2 -groups 3 -connect parallel -dummies 1}]]
report "checker resistor match of three groups" \
    [expr {[lrange $lines 2 end] eq [list "group resistors type res" "member resistors R1 ends A1 B1" \
        "member resistors R2 ends A2 B2" "member resistors R3 ends A3 B3" "ring resistors ptap SUB" "ground SUB"]}] \
    [join $lines { | }]
foreach path [lsort [glob -directory [file join $root layout] *.match]] {
    set code [catch {checker::read_match $path} message]
    report "checker reads [file tail $path]" [expr {$code == 0}] $message
}
