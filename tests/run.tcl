#!/usr/bin/env tclsh
# Arrolay unit tests
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require arrolay

source [file join $root tests report.tcl]

# Expect a refusal that names the parameter and writes no file
proc refused {name param arguments {command pair}} {
    global root
    set arrolay::outdir [file join $root build test-refused]
    file delete -force $arrolay::outdir
    set code [catch {arrolay::$command {*}$arguments} message]
    set one_line [expr {[string first "\n" $message] < 0}]
    set names [string match "*parameter -$param *" $message]
    set nothing [expr {![file exists $arrolay::outdir]}]
    report $name [expr {$code == 1 && $one_line && $names && $nothing}] $message
}

proc accepted {name arguments {command pair}} {
    set code [catch {arrolay::${command}_check $arguments} message]
    report $name [expr {$code == 0}] $message
}

# Override some parameters of a base call
proc override {base args} {
    set values [dict create {*}$base]
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

set base {-type p -w 1 -l 0.5 -units 2 -pattern abba -dummies 1 -ring ptap}
proc with {args} {
    return [override $::base {*}$args]
}

puts "limits"
refused "l 0.49 refused" l [with -l 0.49]
accepted "l 0.5 accepted" [with -l 0.5]
accepted "l 20 accepted" [with -l 20 -ring ntap]
refused "l 20.005 refused" l [with -l 20.005]
refused "w 0.415 refused" w [with -w 0.415]
accepted "w 0.42 accepted" [with -w 0.42]
accepted "w 1010 accepted" [with -w 1010]
refused "w 1010.005 refused" w [with -w 1010.005]
refused "l off the 5 nm grid" l [with -l 0.502]
refused "units 0 refused" units [with -units 0]
accepted "units 64 accepted" [with -units 64 -ring ntap]
refused "units 66 refused" units [with -units 66 -ring ntap]
refused "dummies 0 refused" dummies [with -dummies 0]
accepted "dummies 4 accepted" [with -dummies 4]
refused "dummies 5 refused" dummies [with -dummies 5]

puts "balance"
refused "abba with 3 units refused" units [with -units 3]
refused "cross with 3 units refused" units [with -units 3 -pattern cross]
refused "unknown pattern" pattern [with -pattern abab]
refused "deep n-well on a pfet" dnwell [with -dnwell 1]
refused "deep n-well with ntap ring" ring [with -type n -dnwell 1 -ring ntap]
refused "end taps too far from the middle" ring [with -type n -w 10 -l 4 -ring none]
accepted "same row with a body ring" [with -type n -w 10 -l 4 -ring ptap]

puts "latch-up reach inside a body ring"
set long_p {-type p -w 24.71 -l 7.315 -units 34 -pattern abba -dummies 3 -ring ntap}
set long_n {-type n -w 25.37 -l 16.475 -units 50 -pattern abba -dummies 1 -ring ptap}
set tall_mirror {-type n -w 13.435 -l 4 -ratio {8 8} -rows 2 -dummies 1 -ring ptap}
accepted "ntap ring around 142 fingers of w 24.71 accepted" $long_p
refused "ntap ring around 142 fingers of w 24.715 refused" w [override $long_p -w 24.715]
refused "ntap ring around 142 fingers of w 60.575 refused" w [override $long_p -w 60.575]
accepted "ptap ring around 202 fingers of w 25.37 accepted" $long_n
refused "ptap ring around 202 fingers of w 25.375 refused" w [override $long_n -w 25.375]
refused "ptap ring around 202 fingers of w 28.735 refused" w [override $long_n -w 28.735]
accepted "two-row mirror of w 13.435 in a ptap ring accepted" $tall_mirror mirror
refused "two-row mirror of w 13.44 in a ptap ring refused" w [override $tall_mirror -w 13.44] mirror
accepted "w 1010 in the ntap ring of a short row accepted" [with -w 1010 -ring ntap]
refused "deep n-well group past the reach refused" w \
    [list -group [list pair {*}[override $long_n -w 25.375]]] dnwell
set code [catch {arrolay::pair_check [override $long_p -w 24.715]} message]
report "reach refusal names the widest legal finger" [string match "*legal: 0.42 to 24.71 um *" $message] $message

puts "cell names"
set wide [dict get [arrolay::pair_check [with -w 1000.005]] name]
set round [dict get [arrolay::pair_check [with -w 1000]] name]
report "w 1000.005 and w 1000 give two names" [expr {$wide ne $round}] "$wide $round"
report "w 1000.005 keeps every digit" [expr {$wide eq "pair_p_w1000p005_l0p5_u2_abba_d1_ptap"}] $wide
set fine [dict get [arrolay::pair_check [with -w 0.425 -l 19.995 -ring ntap]] name]
report "w 0.425 and l 19.995 keep every digit" [expr {$fine eq "pair_p_w0p425_l19p995_u2_abba_d1_ntap"}] $fine
report "decimal drops trailing zeros" [expr {[arrolay::decimal 420] eq "0.42" && [arrolay::decimal 20000] eq "20"}] \
    "[arrolay::decimal 420] [arrolay::decimal 20000]"
report "decimal keeps a negative sign" [expr {[arrolay::decimal -1505] eq "-1.505"}] [arrolay::decimal -1505]

puts "garbled values"
refused "l 1u" l [with -l 1u]
refused "w abc" w [with -w abc]
refused "l empty" l [with -l {}]
refused "units 2.5" units [with -units 2.5]
refused "type q" type [with -type q]
refused "ring net with spaces" ringnet [with -ringnet {A B}]
set code [catch {arrolay::pair -type p -size 1} message]
report "unknown parameter" [expr {$code == 1 && [string match "*-size*" $message]}] $message

refused "deep n-well net garbled" dnwnet [with -type n -dnwell 1 -dnwnet 3V3]
refused "deep n-well flag 2" dnwell [with -type n -dnwell 2]
refused "ring net on a port" ringnet [with -type n -ring ntap -ringnet D1]
refused "cell name garbled" name [with -name {pair one}]

puts "ring"
set ring {-kind ptap -box {0 0 10 10} -width 0.41 -net AVSS}
proc ring_with {args} {
    return [override $::ring {*}$args]
}
accepted "ring width 0.41 accepted" [ring_with -width 0.41] ring
refused "ring width 0.405 refused" width [ring_with -width 0.405] ring
accepted "ring width 10 accepted" [ring_with -width 10] ring
refused "ring width 10.005 refused" width [ring_with -width 10.005] ring
refused "ring kind unknown" kind [ring_with -kind nwell] ring
refused "ring box of three values" box [ring_with -box {0 0 10}] ring
refused "ring box garbled" box [ring_with -box {0 0 10u 10}] ring
refused "ring box narrower than two li spaces" box [ring_with -box {0 0 0.335 10}] ring
accepted "ring box of two li spaces" [ring_with -box {0 0 0.34 10}] ring
refused "ring net empty" net [ring_with -net {}] ring
refused "ntap ring box under the n-well hole spacing" box [ring_with -kind ntap -box {0 0 2.655 10}] ring
accepted "ntap ring box at the n-well hole spacing" [ring_with -kind ntap -box {0 0 2.66 10}] ring

puts "patterns"
report "abba of 4 units" [expr {[arrolay::pair_rows abba 4] eq {{a b b a a b b a}}}] [arrolay::pair_rows abba 4]
report "cross of 2 units" [expr {[arrolay::pair_rows cross 2] eq {{a b} {b a}}}] [arrolay::pair_rows cross 2]
report "cross of 4 units" [expr {[arrolay::pair_rows cross 4] eq {{a b b a} {b a a b}}}] [arrolay::pair_rows cross 4]

puts "sweep"
source [file join $root layout sweep.tcl]
set names {}
foreach call $sweep {
    lappend names [dict get [arrolay::[lindex $call 0]_check [lrange $call 1 end]] name]
}
set channel [open [file join $root signoff primitives.toml]]
set text [read $channel]
close $channel
regexp {\ncells = \[([^\]]*)\]} $text -> cells
set listed [regexp -all -inline {"[A-Za-z0-9_]+"} $cells]
report "sweep equals the sign-off cell list" [expr {[lsort $names] eq [lsort [string map {\" {}} $listed]]}] "$names"

# Build output only under build/
set stray [glob -nocomplain -directory $root *.mag *.gds *.ext]
report "no cell written at the project's root" [expr {[llength $stray] == 0}] $stray

puts "spice against extraction"
source [file join $root tests spice.tcl]

source [file join $root tests ngspice.tcl]

puts "pair offset bench"
source [file join $root tests bench.tcl]

puts "mirror and deep n-well"
source [file join $root tests mirror.tcl]

puts "resistor array"
source [file join $root tests resarray.tcl]

puts "MiM array"
source [file join $root tests caparray.tcl]

puts "layout checker"
source [file join $root tests checker.tcl]

puts "sizing library"
source [file join $root tests sizing.tcl]

puts "reference spread"
source [file join $root tests sizing_reference.tcl]

puts "passives and feedback"
source [file join $root tests sizing_passives.tcl]

puts "mismatch"
source [file join $root tests sizing_mismatch.tcl]

puts "device tables"
source [file join $root tests sizing_devices.tcl]

puts "MiM extraction"
source [file join $root tests sizing_extraction.tcl]

puts "filter sections"
source [file join $root tests sizing_filter.tcl]

puts "hand sizing"
source [file join $root tests sizing_size.tcl]

puts "sizing against simulation"
source [file join $root tests sizing_checks.tcl]

puts "channel netlist"
source [file join $root tests channel.tcl]

exit [summary ""]
