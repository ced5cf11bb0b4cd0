# Build the primitive sweep in Magic
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require arrolay
source [file join $root layout sweep.tcl]

set arrolay::outdir [file join $root build]
file mkdir [file join $root build gds]
set only [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : ""}]

foreach call $sweep {
    set command [lindex $call 0]
    set values [arrolay::${command}_check [lrange $call 1 end]]
    set cell [dict get $values name]
    if {$only ne "" && $cell ni $only} {
        continue
    }
    puts "build: $cell"
    arrolay::$command {*}[lrange $call 1 end]
    load $cell
    gds write [file join $root build gds $cell.gds]
}
puts "build: done"
quit -noprompt
