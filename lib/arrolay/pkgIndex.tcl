# Arrolay package index
package ifneeded arrolay 0.1 [list apply {{dir} {
    source [file join $dir arrolay.tcl]
    source [file join $dir ring.tcl]
    source [file join $dir group.tcl]
    source [file join $dir dnwell.tcl]
    source [file join $dir pair.tcl]
    source [file join $dir mirror.tcl]
    source [file join $dir resarray.tcl]
    source [file join $dir caparray.tcl]
}} $dir]
