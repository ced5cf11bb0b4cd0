# Reference spread tests

source [file join $root sizing reference.tcl]

# Expect a command to fail
proc refuses {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1}] $message
}

# Relative difference within a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Hand resistance in ohm: 2 kohm per square on the drawn length over the width less 56 nm of edge loss
proc hand_resistance {sizes} {
    expr {2000.0 * [dict get $sizes res_l] / ([dict get $sizes res_w] - 0.056)}
}

# Rerun of tt 27 C against the committed table
foreach candidate $reference::candidates {
    set row [reference::point $candidate tt 27]
    set committed [reference::committed $candidate tt 27]
    foreach column {iref ratio iavdd isense} index {3 4 5 7} {
        set value [lindex $row $index]
        report "$candidate tt 27 C $column equals the table" [near $value [dict get $committed $column] 1e-4] \
            "$value against [dict get $committed $column]"
    }
    report "$candidate tt 27 C start-up device is off" [expr {abs([lindex $row 6]) < 1e-3 * [lindex $row 3]}] \
        "[lindex $row 6] uA"
}

# Beta multiplier by hand
# Strong inversion with the body on AVSS gives I R n gm/Id = 2 (1 - 1/sqrt K), with n = 1 + gmbs/gm.
# The pair runs at gm/Id near 4 /V, so moderate inversion and the two drain voltages move it a few percent, and 5 % still catches a factor of 2 or an inverted K
set sizes [reference::sizes beta]
set figures [reference::operate beta tt 27]
set k [dict get $sizes pair_k]
set slope [expr {1.0 + [dict get $figures m1_gmbs] / [dict get $figures m1_gm]}]
set efficiency [expr {[dict get $figures m1_gm] / [dict get $figures m1_id]}]
set hand [expr {2.0 * (1.0 - 1.0 / sqrt($k)) / ($slope * [hand_resistance $sizes] * $efficiency)}]
set iref [dict get $figures iref]
report "beta tt 27 C iref within 5 % of the hand formula" [near $iref $hand 0.05] \
    "[format %.4g $iref] A against [format %.4g $hand] A"

# Threshold reference by hand
# VGS of the threshold device is its threshold plus the strong-inversion overdrive 2 Id/gm, across the hand resistance.
# Moderate inversion puts the overdrive a few percent high, and the hand resistance leaves out the heads, so 5 % is allowed
set sizes [reference::sizes threshold]
set figures [reference::operate threshold tt 27]
set gate [expr {[dict get $figures m1_vth] + 2.0 * [dict get $figures m1_id] / [dict get $figures m1_gm]}]
set hand [expr {$gate / [hand_resistance $sizes]}]
set iref [dict get $figures iref]
report "threshold tt 27 C iref within 5 % of VGS over the hand resistance" [near $iref $hand 0.05] \
    "[format %.4g $iref] A against [format %.4g $hand] A"
set hand [expr {[dict get $figures vngate] / [hand_resistance $sizes]}]
report "threshold tt 27 C iref within 2 % of the gate voltage over the hand resistance" [near $iref $hand 0.02] \
    "[format %.4g $iref] A against [format %.4g $hand] A"

# AVDD current of both branches and the pull-up, within 3 % for the mirror's drain voltages
foreach candidate $reference::candidates {
    set figures [reference::operate $candidate tt 27]
    set branches [expr {2.0 * [dict get $figures iref] + [dict get $figures isense]}]
    report "$candidate tt 27 C AVDD current is two branches and the pull-up" \
        [near [dict get $figures iavdd] $branches 0.03] "[dict get $figures iavdd] A against $branches A"
}

# Start-up ramp at ss, high R and C, -20 C
foreach candidate $reference::candidates {
    set start [reference::startup $candidate]
    set ratio [dict get $start ratio]
    report "$candidate starts at ss -20 C" [expr {![catch {reference::started $ratio}]}] "ratio $ratio"
}

# Start-up gate held on AVSS, so the ramp leaves the beta multiplier off
set copy [file join $root build test-reference reference_nostart.sp]
file mkdir [file dirname $copy]
set text [reference::text beta]
set channel [open $copy w]
puts -nonewline $channel [regsub -line {^xstart pgate sense } $text {xstart pgate avss }]
close $channel
dict set reference::decks nostart $copy
set code [catch {reference::started [dict get [reference::startup nostart] ratio]} message]
report "beta without its start-up fails the ramp" [expr {$code == 1}] $message
dict unset reference::decks nostart

# Worst and least picks, both orders
set rows {
    {beta tt 27 5.0 1.0 10 0 0.4}
    {beta ff 85 9.0 1.8 18 0 0.4}
    {beta ss -20 3.0 0.6 6 0 0.4}
    {threshold ss 85 4.2 0.86 9 0 0.4}
    {threshold tt 27 4.9 1.0 10 0 0.4}
    {threshold ff 27 5.8 1.19 12 0 0.4}
}
set spread [reference::spread $rows]
report "beta worst ratio is ff 85 C" [expr {[dict get $spread beta greatest] eq {1.8 ff 85}}] [dict get $spread beta]
report "beta least ratio is ss -20 C" [expr {[dict get $spread beta least] eq {0.6 ss -20}}] [dict get $spread beta]
report "threshold worst ratio is ff 27 C" [expr {[dict get $spread threshold greatest] eq {1.19 ff 27}}] \
    [dict get $spread threshold]
report "threshold least ratio is ss 85 C" [expr {[dict get $spread threshold least] eq {0.86 ss 85}}] \
    [dict get $spread threshold]
set spread [reference::spread [lreverse $rows]]
report "beta worst ratio in reverse order" [expr {[dict get $spread beta greatest] eq {1.8 ff 85}}] [dict get $spread beta]
report "beta least ratio in reverse order" [expr {[dict get $spread beta least] eq {0.6 ss -20}}] [dict get $spread beta]
report "threshold worst ratio in reverse order" [expr {[dict get $spread threshold greatest] eq {1.19 ff 27}}] \
    [dict get $spread threshold]
report "threshold least ratio in reverse order" [expr {[dict get $spread threshold least] eq {0.86 ss 85}}] \
    [dict get $spread threshold]
refuses "spread of a garbled ratio fails" {reference::spread {{beta tt 27 5.0 one 10 0 0.4}}}

# Nominal AVDD current
report "nominal at worst ratio 1 is 270 uA" [near [reference::nominal 1.0] 270.0 1e-12] [reference::nominal 1.0]
report "nominal at worst ratio 1.8 is 150 uA" [near [reference::nominal 1.8] 150.0 1e-12] [reference::nominal 1.8]
refuses "nominal at worst ratio 0.999 refused" {reference::nominal 0.999}
refuses "nominal at a garbled worst ratio refused" {reference::nominal 1.8x}

# Running and started limits
report "running at 0.1 uA with the start-up at 1 %" [expr {![catch {reference::running 0.1e-6 0.001e-6}]}] ""
refuses "iref just below 0.1 uA is the zero-current state" {reference::running 0.0999e-6 0}
refuses "start-up device just past 1 % of iref" {reference::running 5e-6 0.0501e-6}
refuses "start-up device at -1.1 % of iref" {reference::running 5e-6 -0.055e-6}
report "started at 0.8" [expr {![catch {reference::started 0.8}]}] ""
refuses "started at 0.799 refused" {reference::started 0.799}
refuses "started with no ratio refused" {reference::started {}}

# Missing or garbled input
set cases [file join $root tests cases]
refuses "garbled ngspice figure fails" {reference::readings [case_text reference_garbled.out] {iref iavdd}}
refuses "missing ngspice figure fails" {reference::readings [case_text reference_missing.out] {iref iavdd}}
refuses "missing table fails" {reference::committed beta tt 27 [file join $cases reference_none.txt]}
refuses "garbled table fails" {reference::committed beta tt 27 [file join $cases reference_garbled.txt]}
refuses "table without the row fails" {reference::committed beta tt 27 [file join $cases reference_norow.txt]}
dict set reference::decks garbled [file join $cases reference_garbled_param.sp]
dict set reference::decks nosubckt [file join $cases reference_nosubckt.sp]
dict set reference::decks none [file join $cases reference_none.sp]
dict set reference::decks nokit [file join $cases reference_nokit.sp]
refuses "garbled size fails" {reference::sizes garbled}
refuses "deck without a subcircuit fails" {reference::subckt nosubckt}
refuses "missing deck fails" {reference::sizes none}
refuses "ngspice error on a device of no kit fails" {reference::operate nokit tt 27}
foreach name {garbled nosubckt none nokit} {
    dict unset reference::decks $name
}
