# Passive characterisation limits and inputs

puts "  passive limits"
passive_fails "fit 1.01 % above a value refused" {passives::residuals test {100.0} {101.01}}
passive_runs "fit 0.99 % above a value accepted" {passives::residuals test {100.0} {100.99}}
passive_fails "fit 1.01 % below a value refused" {passives::residuals test {100.0} {98.99}}
passive_runs "fit 0.99 % below a value accepted" {passives::residuals test {100.0} {99.01}}
passive_fails "fit 2 % above an integer value refused" {passives::residuals test {100} {102}}
passive_fails "fit missing the second value refused" {passives::residuals test {100.0 200.0} {100.0 203.0}}

puts "  passive fits"
set passive_sizes {{5 5} {10 10} {20 20} {10 40}}
set passive_caps [lmap size $passive_sizes {expr {2.0 * ([lindex $size 0] + 0.15) * ([lindex $size 1] + 0.15)}}]
if {[catch {passives::mim_fit $passive_sizes $passive_caps} passive_fit]} {
    report "MiM fit of the model's own sizes" 0 $passive_fit
} else {
    passive_near "MiM fit per area of 2 (W + 0.15) (L + 0.15)" [lindex $passive_fit 0] 2.0 1e-3
    passive_near "MiM fit per perimeter of 2 (W + 0.15) (L + 0.15)" [lindex $passive_fit 1] 0.15 0.05
}
passive_fails "MiM fit with one size 3 % off refused" \
    {passives::mim_fit $passive_sizes [lreplace $passive_caps 1 1 [expr {1.03 * [lindex $passive_caps 1]}]]}
passive_fails "MiM fit of one size refused" {passives::mim_fit {{10 10}} {206.045}}
if {[catch {passives::res_fit 1.41 {5 10 20} {7150 14250 28450}} passive_fit]} {
    report "resistor fit of a straight line" 0 $passive_fit
} else {
    passive_near "resistor fit sheet of 1420 ohm per um at 1.41 um" [lindex $passive_fit 0] 2002.2 1e-6
    passive_near "resistor fit end of half the 50 ohm intercept" [lindex $passive_fit 1] 25.0 1e-6
}
passive_fails "resistor fit of one length refused" {passives::res_fit 1.41 {5} {7150}}
passive_fails "resistor fit with one length 3 % off refused" {passives::res_fit 1.41 {5 10 20} {7150 14677 28450}}

puts "  passive picks"
set passive_reference {c_w10_l10 1.0 c_w5_l5 1.0 r_w1p41_l20 1.0}
foreach {label values} {
    "least first" {c_w10_l10 1.0 c_w5_l5 1.2 r_w1p41_l20 1.1}
    "greatest first" {c_w5_l5 1.2 c_w10_l10 1.0 r_w1p41_l20 1.1}
} {
    set ratios [passives::ratios $values $passive_reference]
    report "RC span, $label" [expr {abs([lindex $ratios 3] - 1.1) < 1e-12 && abs([lindex $ratios 4] - 1.32) < 1e-12}] $ratios
    report "RC ratio of the reference pair, $label" [expr {abs([lindex $ratios 2] - 1.1) < 1e-12}] $ratios
}
set passive_rows {{ss 27 1 1 1 1.29 1.33} {ff 85 1 1 1 0.73 0.75}}
foreach {label rows} [list "in order" $passive_rows "reversed" [lreverse $passive_rows]] {
    lassign [passives::span $rows] least greatest
    report "RC span rows, $label" [expr {[lrange $least 0 1] eq {ff 85} && [lrange $greatest 0 1] eq {ss 27}}] "$least / $greatest"
}

puts "  passive inputs"
passive_runs "passive output of tt 27 C read" {passives::values [case_text passives_good.out]}
passive_fails "passive output with a garbled capacitance refused" {passives::values [case_text passives_garbled.out]}
passive_fails "passive output without one resistance refused" {passives::values [case_text passives_missing.out]}
passive_fails "passive output with a negative capacitance refused" {passives::values [case_text passives_negative.out]}
passive_fails "passive output empty refused" {passives::values ""}
set passive_path [file join $root tests cases passive_corners_garbled.txt]
passive_fails "corner table with a garbled ratio refused" {sizing::compare $passive_path {corner temp} {{tt 27 1 1 1 1 1}} 1e-5}
set passive_path [file join $root tests cases passive_corners_no_tt27.txt]
passive_fails "corner table without tt 27 C refused" {sizing::compare $passive_path {corner temp} {{tt 27 1 1 1 1 1}} 1e-5}
set passive_path [file join $root tests cases no_such_table.txt]
passive_fails "missing corner table refused" {sizing::compare $passive_path {corner temp} {{tt 27 1 1 1 1 1}} 1e-5}
set passive_path [passives::path corners]
set passive_row [lindex [sizing::select [sizing::read_table $passive_path] {corner ss temp 85}] 0]
foreach {label factor count} {"1.1e-5 above" 1.000011 1 "0.9e-5 above" 1.000009 0 "1.1e-5 below" 0.999989 1 "0.9e-5 below" 0.999991 0} {
    set row [lreplace $passive_row 4 4 [expr {[lindex $passive_row 4] * $factor}]]
    set differences [sizing::compare $passive_path {corner temp} [list $row] 1e-5]
    report "table comparison with rc_ratio $label" [expr {[llength $differences] == $count}] $differences
}
passive_fails "table comparison of a row with the wrong fields refused" {sizing::compare $passive_path {corner temp} [list [lrange $passive_row 0 end-1]] 1e-5}

# Wrong kit
set passive_kit_root $env(PDK_ROOT)
set env(PDK_ROOT) /nonexistent/nokit
passive_fails "passive deck on kit nokit refused" {passives::deck tt 27}
passive_fails "feedback deck on kit nokit refused" {feedback::deck tt 27 0 1e-10}
set env(PDK_ROOT) $passive_kit_root

# No ngspice on the path
set passive_search $env(PATH)
set env(PATH) /nonexistent
passive_fails "passive point without ngspice refused" {passives::point tt 27}
passive_fails "feedback point without ngspice refused" {feedback::point tt 27 0 1e-10}
set env(PATH) $passive_search
