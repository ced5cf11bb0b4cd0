# Feedback characterisation tests

puts "  feedback hand figures"
if {[catch {
    # In weak inversion gds at VDS = 0 is the forward current over Ut, with the forward
    # current read 0.2 V (8 Ut) below the source, where DIBL adds a few percent
    set values [feedback::measure tt 27 $feedback_gate $feedback_current]
    set thermal [expr {$sizing::boltzmann * (27 + 273.15) / $sizing::charge}]
    foreach label {fixed replica} {
        passive_near "feedback $label at tt 27 C against Ut over its forward current" \
            [dict get $values r_$label] [expr {$thermal / [dict get $values i_$label]}] 0.15
        passive_near "feedback $label 1/gds at tt 27 C against the drain step" \
            [dict get $values r_$label] [dict get $values r_${label}_step] 0.02
    }
} message]} {
    report "feedback hand figures run" 0 $message
}

puts "  feedback limits"
passive_fails "step 2.01 % above 1/gds refused" {feedback::agree test 1e9 1.0201e9}
passive_runs "step 1.99 % above 1/gds accepted" {feedback::agree test 1e9 1.0199e9}
passive_fails "step 2.01 % below 1/gds refused" {feedback::agree test 1e9 0.9799e9}
passive_runs "step 1.99 % below 1/gds accepted" {feedback::agree test 1e9 0.9801e9}
foreach {value expected} {1.0011e9 0 1.0009e9 1 0.9989e9 0 0.9991e9 1} {
    report "calibration takes [format %.5g $value] ohm as close: $expected" \
        [expr {[feedback::close $value] == $expected}] [feedback::close $value]
}
passive_fails "secant without slope refused" {feedback::secant 0 1 1 1}
report "secant on a line reaches its root" [expr {abs([feedback::secant 0 -2 1 1] - 2.0 / 3.0) < 1e-12}] \
    [feedback::secant 0 -2 1 1]
if {[catch {feedback::calibrate} feedback_calibration]} {
    report "feedback calibration at tt 27 C" 0 $feedback_calibration
} else {
    lassign $feedback_calibration gate current runs
    passive_near "calibrated gate against feedback.txt" $gate $feedback_gate 1e-4
    passive_near "calibrated current against feedback.txt" $current $feedback_current 1e-4
    passive_fails "calibration with [expr {$runs - 1}] runs, one short, refused" {feedback::calibrate [expr {$runs - 1}]}
}

puts "  feedback picks"
set feedback_rows {{ff 85 0 1 0.04 0 0 1 1.11 1 1} {ff -20 0 1 6.6 0 0 1 0.90 1 1}}
foreach {label rows} [list "in order" $feedback_rows "reversed" [lreverse $feedback_rows]] {
    lassign [feedback::span $rows ratio_fixed] least greatest
    report "fixed ratio span, $label" [expr {[lrange $least 0 1] eq {ff 85} && [lrange $greatest 0 1] eq {ff -20}}] \
        "$least / $greatest"
    lassign [feedback::span $rows ratio_replica] least greatest
    report "replica ratio span, $label" [expr {[lrange $least 0 1] eq {ff -20} && [lrange $greatest 0 1] eq {ff 85}}] \
        "$least / $greatest"
}
passive_fails "span of an unknown column refused" {feedback::span $feedback_rows ratio}

puts "  feedback inputs"
passive_runs "feedback output of tt 27 C read" {feedback::values [case_text feedback_good.out]}
passive_fails "feedback output with a garbled current refused" {feedback::values [case_text feedback_garbled.out]}
passive_fails "feedback output without a forward current refused" {feedback::values [case_text feedback_missing.out]}
passive_fails "feedback output with the drain steps swapped refused" {feedback::values [case_text feedback_swapped.out]}
passive_fails "feedback output with a step 2.3 % off 1/gds refused" {feedback::values [case_text feedback_disagree.out]}
passive_fails "feedback output empty refused" {feedback::values ""}
set feedback_path [file join $root tests cases feedback_garbled.txt]
passive_fails "feedback table with a garbled resistance refused" \
    {sizing::compare $feedback_path {corner temp} [list $feedback_row] 1e-5}

puts "  feedback tracking over the nine points"
if {[catch {
    set table [sizing::read_table [file join $feedback::data feedback.txt]]
    set points [llength [dict get $table rows]]
    set fixed [sizing::value $table {corner ff temp 85} ratio_fixed]
    set replica [lmap row [dict get $table rows] {lindex $row [sizing::column $table ratio_replica]}]
    set least [lindex $replica [sizing::extreme $replica least]]
    set greatest [lindex $replica [sizing::extreme $replica greatest]]
} message]} {
    report "feedback table reads" 0 $message
} else {
    report "feedback table holds nine points" [expr {$points == 9}] $points
    report "fixed gate falls more than 10 times from tt 27 C to ff 85 C" [expr {$fixed < 0.1}] $fixed
    report "replica-biased resistance within 0.8 to 1.25 of tt 27 C at every point" \
        [expr {$least >= 0.8 && $greatest <= 1.25}] "$least to $greatest"
}
