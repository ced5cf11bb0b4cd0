# Extracted MiM unit tests

source [file join $root sizing extraction.tcl]

# Expect an error whose message holds a pattern and is one line
proc extraction_refused {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message] && [string first \n $message] < 0}] $message
}

proc extraction_case {name} {
    global root
    return [file join $root tests cases $name]
}

# Exact per-unit points of per_area W L + per_perimeter 2 (W + L), copies of each size
proc extraction_points {area edge sizes copies} {
    set points {}
    foreach size $sizes {
        lassign $size w l
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend points [list "$w x $l $copy" $w $l [expr {$area * $w * $l + $edge * 2.0 * ($w + $l)}]]
        }
    }
    return $points
}

# Point that lies a relative distance above (sign 1) or below (sign -1) an exact 10 x 10 um unit
proc extraction_outlier {name area edge distance sign} {
    set exact [expr {$area * 100.0 + $edge * 40.0}]
    return [list $name 10 10 [expr {$exact / (1.0 - $sign * $distance)}]]
}

# Ratio of extracted to schematic that a MiM group may read
proc extraction_ratio_holds {ratio} {
    return [expr {$ratio >= 1.0 && $ratio <= 1.15}]
}

set extraction_cell caparray_w10_l10_r3_c3_Cf4_Cinj1_d1
set extraction_groups [extraction::path groups]
set extraction_fit [extraction::path fit]

puts "  $extraction_cell against mim_groups.txt"
if {[catch {
    set extraction_arrays [lmap array [extraction::arrays] {
        if {[dict get $array name] ne $extraction_cell} continue
        set array
    }]
    if {[llength $extraction_arrays] != 1} {
        error "$extraction_cell is not in the sweep once"
    }

    # Take the netlist that the MiM array test extracted, or extract it again
    set extraction_path [file join $root build extracted $extraction_cell.spice]
    if {![file readable $extraction_path]} {
        set extraction_path [extract_cell $extraction_cell]
    }
    set extraction_schematic [extraction::measure schematic $extraction_arrays \
        [dict create $extraction_cell [file join $root build spice $extraction_cell.spice]] extraction-test]
    set extraction_extracted [extraction::measure extracted $extraction_arrays \
        [dict create $extraction_cell $extraction_path] extraction-test]
    set extraction_rows [extraction::rows $extraction_arrays $extraction_schematic $extraction_extracted]
    foreach row $extraction_rows {
        puts [format "    %s: %.2f fF schematic, %.2f fF extracted" [lindex $row 1] [lindex $row 5] [lindex $row 6]]
    }
    set differences [sizing::compare $extraction_groups {cell group} $extraction_rows 1e-4]
    report "$extraction_cell reruns to both rows of mim_groups.txt" \
        [expr {[llength $extraction_rows] == 2 && [llength $differences] == 0}] \
        "[llength $extraction_rows] rows; [join $differences {; }]"
} message]} {
    report "$extraction_cell reruns to both rows of mim_groups.txt" 0 $message
}

puts "  committed groups"
if {[catch {
    set ca [expr {1e15 * [passive_kit parameters_cap_nom.spice sw_cap_mim_ca]}]
    set dw [expr {1e6 * [passive_kit parameters_cap_nom.spice sw_cap_mim_dw]}]
    set table [sizing::read_table $extraction_groups]
    if {[dict get $table columns] ne $extraction::columns} {
        error "$extraction_groups has columns '[dict get $table columns]'"
    }
    set committed_cells [lsort -unique [lmap row [dict get $table rows] {lindex $row 0}]]
    set swept_cells [lsort [lmap array [extraction::arrays] {dict get $array name}]]
    report "mim_groups.txt holds every swept MiM array" [expr {$committed_cells eq $swept_cells}] \
        "committed $committed_cells, swept $swept_cells"
    foreach row [dict get $table rows] {
        lassign $row cell group count w l schematic
        passive_near "$cell $group schematic against units ca (W + dw) (L + dw)" \
            $schematic [expr {$count * $ca * ($w + $dw) * ($l + $dw)}] 0.01
    }
    set ratio [sizing::value $table [list cell $extraction_cell group Cf] ratio]
    report "Cf of $extraction_cell reads 1.0 to 1.15 times its schematic" [extraction_ratio_holds $ratio] $ratio
    report "ratio range refuses twice and half the Cf ratio" \
        [expr {![extraction_ratio_holds [expr {2 * $ratio}]] && ![extraction_ratio_holds [expr {$ratio / 2}]]}] $ratio
} message]} {
    report "committed MiM groups read" 0 $message
}

# Read the fit table as the hand sizing does
if {[catch {
    set table [sizing::read_table $extraction_fit]
    set area [sizing::value $table {} per_area]
    set edge [sizing::value $table {} per_perimeter]
    set constants [extraction::read_fit $extraction_fit]
    report "mim_extracted.txt gives per_area with no condition" \
        [expr {$area > 0 && $area == [dict get $constants per_area] && $edge == [dict get $constants per_perimeter]}] \
        "per_area $area, per_perimeter $edge"
    report "mim_extracted.txt worst residual within the limit" \
        [expr {[dict get $constants worst_residual] <= 100 * $extraction::residual}] [dict get $constants worst_residual]
} message]} {
    report "mim_extracted.txt read" 0 $message
}

puts "  fit"
set extraction_sizes {{2 2} {10 10} {30 30} {4 2} {29.575 11.045}}
if {[catch {extraction::fit [extraction_points 2.1 0.2 $extraction_sizes 1]} fit]} {
    report "fit of exact points" 0 $fit
} else {
    report "fit of exact points returns 2.1 fF/um2 and 0.2 fF/um" \
        [expr {abs([lindex $fit 0] - 2.1) < 1e-9 && abs([lindex $fit 1] - 0.2) < 1e-9 && [lindex $fit 2] == 5 && [lindex $fit 3] < 1e-9}] $fit
}

# The exact copies hold the fit, so an outlier among them misses it by almost its own distance
set extraction_exact [extraction_points 2.1 0.2 {{2 2} {10 10} {30 30}} 300]
set extraction_limit $extraction::residual
foreach {label sign} {above 1 below -1} {
    set past [extraction_outlier outlier 2.1 0.2 [expr {1.01 * $extraction_limit}] $sign]
    set inside [extraction_outlier outlier 2.1 0.2 [expr {0.99 * $extraction_limit}] $sign]
    extraction_refused "fit with one point 1.01 times the limit $label refused, naming it" "*misses outlier by*" \
        {extraction::fit [list {*}$extraction_exact $past]}
    set code [catch {extraction::fit [list {*}$extraction_exact $inside]} fit]
    report "fit with one point 0.99 times the limit $label accepted" \
        [expr {$code == 0 && [lindex $fit 4] eq "outlier"}] $fit
}

# The greater of two misses is the worst, in either order
set extraction_less [extraction_outlier less 2.1 0.2 [expr {0.3 * $extraction_limit}] 1]
set extraction_more [extraction_outlier more 2.1 0.2 [expr {0.6 * $extraction_limit}] -1]
foreach {label pair} [list "less first" [list $extraction_less $extraction_more] \
        "more first" [list $extraction_more $extraction_less]] {
    set code [catch {extraction::fit [list {*}$extraction_exact {*}$pair]} fit]
    report "fit names the greater miss, $label" [expr {$code == 0 && [lindex $fit 4] eq "more"}] $fit
}

extraction_refused "fit of one size refused" "*do not spread*" {extraction::fit [extraction_points 2.1 0.2 {{10 10}} 3]}
extraction_refused "fit of no point refused" "*values*" {extraction::fit {}}
extraction_refused "fit point without a value refused" "*not a name, W, L and value*" {extraction::fit {{a 10 10}}}
extraction_refused "fit point with a garbled value refused" "*not positive*" \
    {extraction::fit [list {*}$extraction_exact {a 10 10 2O6}]}
extraction_refused "fit point with a negative value refused" "*not positive*" \
    {extraction::fit [list {*}$extraction_exact {a 10 10 -206}]}

puts "  inputs"
extraction_refused "missing fit table refused" "*no table*" {extraction::read_fit [extraction_case no_such_table.txt]}
extraction_refused "fit table with a garbled per_area refused" "*'2.O9127' for per_area*" \
    {extraction::read_fit [extraction_case mim_extracted_garbled.txt]}
extraction_refused "fit table of two rows refused" "*2 rows*" \
    {extraction::read_fit [extraction_case mim_extracted_two_rows.txt]}
extraction_refused "fit table of two rows gives no per_area with no condition" "*2 rows*" \
    {sizing::value [sizing::read_table [extraction_case mim_extracted_two_rows.txt]] {} per_area}
extraction_refused "fit table without worst_residual refused" "*columns*" \
    {extraction::read_fit [extraction_case mim_extracted_columns.txt]}

if {[catch {
    set extraction_arrays [lmap array [extraction::arrays] {
        if {[dict get $array name] ne $extraction_cell} continue
        set array
    }]
    set array [lindex $extraction_arrays 0]
    set values [extraction::values [case_text mim_groups_good.out] $extraction_arrays]
    report "group output of $extraction_cell read" \
        [expr {[dict get $values $extraction_cell Cf] == 876.7219 && [dict get $values $extraction_cell Cinj] == 219.637}] $values
    extraction_refused "group output without Cinj refused" "*no figure c_a0_g1*" \
        {extraction::values [case_text mim_groups_missing.out] $extraction_arrays}
    extraction_refused "group output with a negative Cinj refused" "*Cinj*not positive*" \
        {extraction::values [case_text mim_groups_negative.out] $extraction_arrays}
    extraction_refused "group output with a garbled Cf refused" "*c_a0_g0 has no number*" \
        {extraction::values [case_text mim_groups_garbled.out] $extraction_arrays}
    extraction_refused "group output empty refused" "*no figure*" {extraction::values "" $extraction_arrays}
    report "netlist of $extraction_cell gives its ports" \
        [expr {[extraction::ports [file join $root build spice $extraction_cell.spice] $array] eq {Cf Cinj BOT}}] ""
    extraction_refused "netlist with a Cf unit tied down refused" "*3 units on Cf, not 4*" \
        {extraction::ports [extraction_case mim_group_short.spice] $array}
    extraction_refused "netlist with a Cinj unit of L 9.5 refused" "*10 x 9.5 um, not 10 x 10*" \
        {extraction::ports [extraction_case mim_group_size.spice] $array}
    extraction_refused "missing netlist refused" "*no readable file*" \
        {extraction::ports [extraction_case no_such_netlist.spice] $array}
} message]} {
    report "MiM group inputs" 0 $message
}
