# Sizing library tests

foreach part {spice table fit} {
    source [file join $root sizing $part.tcl]
}

# Expect an error whose message holds a pattern
proc fails {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

proc near {a b {relative 1e-9}} {
    return [expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}]
}

puts "sizing corners"
set points [sizing::points]
report "nine corner points, tt 27 C first" \
    [expr {[llength $points] == 9 && [lindex $points 0] eq {tt 27} && [llength [lsort -unique $points]] == 9}] $points
set header [sizing::header ss -20 1]
report "ss header takes high R and C" \
    [expr {[lsearch -glob $header "*parameters_fet_ss.spice"] >= 0 && [lsearch -glob $header "*parameters_res_high.spice"] >= 0 &&
           [lsearch -glob $header "*parameters_cap_high.spice"] >= 0 && [lsearch -exact $header ".temp -20"] >= 0}] $header
report "mismatch switch on" [expr {[lsearch -exact $header ".param MC_MM_SWITCH=1"] >= 0}] $header
set header [sizing::header ff 85]
report "ff header takes low R and C, mismatch off" \
    [expr {[lsearch -glob $header "*parameters_res_low.spice"] >= 0 && [lsearch -glob $header "*parameters_cap_low.spice"] >= 0 &&
           [lsearch -exact $header ".param MC_MM_SWITCH=0"] >= 0}] $header
fails "unknown corner refused" "*unknown corner 'nokit'*" {sizing::header nokit 27}
fails "garbled temperature refused" "*temperature '27C'*" {sizing::header tt 27C}
fails "mismatch switch 2 refused" "*mismatch switch '2'*" {sizing::header tt 27 2}
set saved $env(PDK_ROOT)
set env(PDK_ROOT) [file join $root build nokit]
fails "kit folder missing refused" "*no sky130A models*" {sizing::header tt 27}
set env(PDK_ROOT) $saved

puts "sizing deck runs"
set deck [list "* divider" {*}[sizing::header tt 27] "V1 a 0 1" "R1 a b 1k" "R2 b 0 3k" \
    ".control" "op" {let value = v(b)} {echo "divider_v = $&value"} ".endc" ".end"]
set figures [sizing::figures [sizing::run test-sizing-divider $deck]]
report "divider reads 0.75 V" [expr {abs([sizing::figure $figures divider_v] - 0.75) < 1e-9}] $figures
fails "missing figure refused" "*no figure other_v*" {sizing::figure $figures other_v}
set broken [lreplace $deck end-6 end-6 "R2 b 0 nokit"]
fails "ngspice error fails the run" "*sizing: ngspice*" {sizing::run test-sizing-broken $broken}
fails "garbled figure refused" "*figure gain_db has no number*" {sizing::figures "gain_db = 12.5dB"}
fails "nan figure refused" "*figure gain_db has no number*" {sizing::figures "gain_db = nan"}
fails "figure printed twice refused" "*printed twice*" {sizing::figures "gain_db = 1\ngain_db = 2"}
report "other output lines ignored" [expr {[sizing::figures "No. of Data Rows : 1\n@m.x1.m1\[gm\] = 1e-3"] eq ""}] ""

puts "sizing tables"
set cases [file join $root tests cases]
set table [sizing::read_table [file join $cases sizing_table_good.txt]]
report "table reads two rows" [expr {[llength [dict get $table rows]] == 2}] [dict get $table rows]
report "table names its generator" [expr {[dict get $table generator] eq "tests/cases,"}] [dict get $table generator]
report "value of one row" [expr {[sizing::value $table {corner ss temp -20} value] == 6e-7}] ""
fails "value of no row refused" "*0 rows*" {sizing::value $table {corner ff} value}
fails "unknown column refused" "*no column iref*" {sizing::value $table {corner tt} iref}
report "select compares numbers to six digits" [expr {[llength [sizing::select $table {temp 27.0000001}]] == 1}] ""
foreach {file pattern} {
    sizing_table_garbled.txt "*has '6e-O7' for value*"
    sizing_table_nan.txt "*has 'nan' for value*"
    sizing_table_short_row.txt "*has 2 fields, not 3*"
    sizing_table_no_generator.txt "*before the generator line*"
    sizing_table_empty.txt "*has no rows*"
    sizing_table_missing.txt "*no table*"
} {
    fails "table $file refused" $pattern {sizing::read_table [file join $cases $file]}
}
set written [file join $root build test-sizing table.txt]
sizing::write_table $written "Round trip" "tests/sizing.tcl" {corner temp value} {- C A} \
    {{tt 27 1.23456789e-6} {ff 85 2}} {"one note"}
set back [sizing::read_table $written]
report "written table reads back to six digits" \
    [expr {[dict get $back rows] eq {{tt 27 1.23457e-06} {ff 85 2}} && [dict get $back notes] eq {{one note}}}] [dict get $back rows]
fails "row of the wrong width refused" "*has 2 fields*" {
    sizing::write_table $written "Bad" "tests/sizing.tcl" {corner temp value} {- C A} {{tt 27}}
}
fails "word in a number column refused" "*'high' in row*" {
    sizing::write_table $written "Bad" "tests/sizing.tcl" {corner temp value} {- C A} {{tt 27 high}}
}
report "refused write leaves the last table" [expr {[llength [dict get [sizing::read_table $written] rows]] == 2}] ""

puts "sizing picks"
report "greatest of 1 3 2" [expr {[sizing::extreme {1 3 2} greatest] == 1}] ""
report "greatest of 3 1 2" [expr {[sizing::extreme {3 1 2} greatest] == 0}] ""
report "least of 1.9 0.6" [expr {[sizing::extreme {1.9 0.6} least] == 1}] ""
report "least of 0.6 1.9" [expr {[sizing::extreme {0.6 1.9} least] == 0}] ""
report "first of a tie" [expr {[sizing::extreme {2 2} greatest] == 0}] ""
fails "empty pick refused" "*no values*" {sizing::extreme {} greatest}
fails "garbled pick refused" "*'x' is not a number*" {sizing::extreme {1 x} least}
fails "unknown pick refused" "*mode 'worst'*" {sizing::extreme {1 2} worst}

puts "sizing fits"
report "positive 1e-30 accepted" [expr {[sizing::positive c 1e-30] == 1e-30}] ""
fails "positive 0 refused" "*c is 0, not positive*" {sizing::positive c 0}
fails "positive -1e-30 refused" "*not positive*" {sizing::positive c -1e-30}
fails "positive as text refused" "*c is abc, not positive*" {sizing::positive c abc}
lassign [sizing::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
report "line 2x + 1" [expr {[near $slope 2.0] && [near $intercept 1.0]}] "$slope $intercept"
fails "line of one point refused" "*at least 2*" {sizing::line_fit {1} {1}}
fails "line without spread refused" "*do not spread*" {sizing::line_fit {1 1} {1 2}}
fails "line of unequal lists refused" "*2 x values but 3*" {sizing::line_fit {1 2} {1 2 3}}
set densities {}
foreach f {1 10 100 1000} {
    lappend densities [expr {4e-12 / pow($f, 0.88)}]
}
lassign [sizing::power_fit {1 10 100 1000} $densities] slope coefficient
report "power law of slope 0.88" [expr {[near $slope 0.88 1e-9] && [near $coefficient 4e-12 1e-9]}] "$slope $coefficient"
fails "power law of a negative density refused" "*positive values*" {sizing::power_fit {1 10 100} {1e-12 -1e-13 1e-14}}
fails "power law of two points refused" "*at least 3*" {sizing::power_fit {1 10} {1e-12 1e-13}}
lassign [sizing::sigma {1 2 3 4}] sigma uncertainty mean
report "sigma of 1 2 3 4" [expr {[near $sigma [expr {sqrt(5.0 / 3.0)}]] && [near $uncertainty [expr {$sigma / sqrt(6.0)}]] && $mean == 2.5}] \
    "$sigma $uncertainty $mean"
fails "sigma of one value refused" "*at least 2*" {sizing::sigma {1}}
fails "sigma of a garbled value refused" "*'1e'*" {sizing::sigma {1 1e}}

set areas {0.5 2 8 32 128}
set sigmas {}
foreach area $areas {
    lappend sigmas [expr {0.017 / sqrt($area)}]
}
lassign [sizing::pelgrom $areas $sigmas {200 200 200 200 200}] constant uncertainty chi
report "Pelgrom constant of exact data" [expr {[near $constant 0.017] && $chi < 1e-12}] "$constant $chi"
report "Pelgrom uncertainty from 1000 samples" [near $uncertainty [expr {0.017 / sqrt(2.0 * 5 * 199)}]] $uncertainty
lassign [sizing::pelgrom $areas [lreplace $sigmas 0 0 [expr {1.1 * [lindex $sigmas 0]}]] {200 200 200 200 200}] constant
report "Pelgrom weights equal counts alike" [near $constant [expr {0.017 * 1.02}]] $constant
lassign [sizing::pelgrom $areas $sigmas {30 30 30 30 30}] constant
report "Pelgrom at the least count of 30 accepted" [near $constant 0.017] $constant
fails "Pelgrom at 29 samples refused" "*29 samples*" {sizing::pelgrom $areas $sigmas {200 29 200 200 200}}
fails "Pelgrom of four areas refused" "*4 distinct gate areas*" {
    sizing::pelgrom {0.5 2 8 32 32} $sigmas {200 200 200 200 200}
}
fails "Pelgrom of unequal lists refused" "*5 areas, 4 sigmas*" {sizing::pelgrom $areas [lrange $sigmas 0 3] {200 200 200 200 200}}
fails "Pelgrom of a garbled sigma refused" "*'x'*" {sizing::pelgrom $areas [lreplace $sigmas 2 2 x] {200 200 200 200 200}}
