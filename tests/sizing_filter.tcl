# Filter section tests

source [file join $root sizing filter.tcl]

# Expect a script to fail with a message that holds a pattern
proc section_refused {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

# Printed figures of one section at 3.3 V, the others as at tt 27 C
proc section_output {resistance conductance susceptance} {
    set lines {}
    foreach level $filter::levels {
        foreach section $filter::sections {
            set tag [filter::tag $level $section]
            lappend lines "r_$tag = $resistance" "g_$tag = $conductance" "b_$tag = $susceptance"
        }
    }
    return [join $lines \n]
}

puts "  tt 27 C against the table"
if {[catch {
    set section_current [filter::current]
    set section_rows [filter::point tt 27 $section_current]
    set differences [sizing::compare [file join $filter::data filter.txt] {corner temp level section} $section_rows 1e-5]
    report "filter sections at tt 27 C equal filter.txt" [expr {[llength $differences] == 0}] [join $differences "; "]
} message]} {
    report "filter sections at tt 27 C rerun" 0 $message
}

puts "  hand figures"
if {[catch {
    set table [sizing::read_table [file join $filter::data filter.txt]]
    set feedback [sizing::read_table [file join $filter::data feedback.txt]]

    # The replica current per device is the feedback replica's over its four copies
    set expected [expr {[sizing::value $feedback {corner tt temp 27} current] / 4}]
    set current [sizing::value $table {corner tt temp 27 level 3.3 section 1} current]
    report "first section runs at the feedback replica's current per device" \
        [expr {abs($current - $expected) <= 1e-5 * $expected}] "$current A against $expected A"

    # In subthreshold the resistance at VDS = 0 goes as 1/I0, so a tenth of the current gives about ten times R
    set first [sizing::value $table {corner tt temp 27 level 3.3 section 1} r_section]
    set second [sizing::value $table {corner tt temp 27 level 3.3 section 0.1} r_section]
    report "second section's resistance within 8 to 12 times the first's" \
        [expr {$second >= 8 * $first && $second <= 12 * $first}] [format "%.4g and %.4g ohm, x%.3f" $first $second [expr {$second / $first}]]

    # The first section has the feedback device's bias per device, with its body on its source
    set ratio [expr {$first / [sizing::value $feedback {corner tt temp 27} r_replica]}]
    report "first section within 0.7 to 1.1 of the feedback resistance with its body on its source" \
        [expr {$ratio >= 0.7 && $ratio <= 1.1}] [format "x%.3f" $ratio]

    # Bypass of a few femtofarads: a W 1 um, L 10 um gate holds about 10 fF in all
    set bypass [sizing::value $table {corner tt temp 27 level 3.3 section 1} c_bypass]
    report "first section's bypass within 1 to 10 fF" [expr {$bypass >= 1e-15 && $bypass <= 10e-15}] \
        [format "%.3g fF" [expr {1e15 * $bypass}]]
} message]} {
    report "filter hand figures" 0 $message
}

puts "  output reader"
set section_just_in [expr {1.0 / (1e9 * (1 + 0.049))}]
set section_just_out [expr {1.0 / (1e9 * (1 + 0.051))}]
if {[catch {filter::rows tt 27 1e-11 [section_output 1e9 $section_just_in 3e-9]} rows]} {
    report "AC resistance 4.9 % from 1/gds accepted" 0 $rows
} else {
    report "AC resistance 4.9 % from 1/gds accepted" [expr {[llength $rows] == 4}] "[llength $rows] rows"
    set bypass [lindex $rows 0 7]
    set hand [expr {3e-9 / (2 * acos(-1.0) * 1e5)}]
    report "bypass from the susceptance over 2 pi f" [expr {abs($bypass - $hand) <= 1e-9 * $hand}] "$bypass F against $hand F"
}
section_refused "AC resistance 5.1 % from 1/gds refused" "*misses 1/gds*" \
    {filter::rows tt 27 1e-11 [section_output 1e9 $section_just_out 3e-9]}
section_refused "negative AC conductance refused" "*not positive*" \
    {filter::rows tt 27 1e-11 [section_output 1e9 -1e-9 3e-9]}
section_refused "negative bypass susceptance refused" "*not positive*" \
    {filter::rows tt 27 1e-11 [section_output 1e9 1e-9 -3e-9]}
section_refused "output without a resistance refused" "*no figure r_*" \
    {filter::rows tt 27 1e-11 [string map {"r_3p3_1 = 1e9" ""} [section_output 1e9 1e-9 3e-9]]}
section_refused "garbled susceptance refused" "*no number*" \
    {filter::rows tt 27 1e-11 [section_output 1e9 1e-9 3e-9x]}
