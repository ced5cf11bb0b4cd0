# Deck runner for the tests

source [file join $root sizing spice.tcl]

# Write a deck at tt under build/, run ngspice on one thread, return its printed figures
proc spice_figures {folder title lines} {
    global root env
    set dir [file join $root build $folder]
    file mkdir $dir
    set deck [file join $dir run.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel [join $lines \n]
    close $channel
    if {[sizing::ngspice $deck output]} {
        return -code error "ngspice failed on $deck: [lindex [split $output \n] end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One printed figure, refused when ngspice did not print it
proc spice_figure {folder title lines name} {
    set figures [spice_figures $folder $title $lines]
    if {![dict exists $figures $name]} {
        return -code error "no $name printed in build/$folder/run.sp"
    }
    return [dict get $figures $name]
}
