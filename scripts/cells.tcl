# Print the sweep's cell names
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require arrolay
source [file join $root layout sweep.tcl]
foreach call $sweep {
    puts [dict get [arrolay::[lindex $call 0]_check [lrange $call 1 end]] name]
}
