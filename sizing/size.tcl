# Channel hand sizing

foreach file {spice table fit noise lookup targets csa shaper budget params report} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}

# Every choice in order, from the targets table
proc sizing::size {targets_path} {
    sizing::forget_tables
    set design [dict create targets [sizing::read_targets $targets_path] reasons {}]

    # CSA
    sizing::choose_reference design
    sizing::choose_budget design
    sizing::choose_pair design
    sizing::choose_loads design
    sizing::check_open_loop_gain design

    # Capacitors, feedback and filters
    sizing::choose_unit design
    sizing::choose_feedback design
    sizing::choose_filters design

    # Shaper and holder
    sizing::choose_copies design
    sizing::choose_holder design

    # Corner points
    sizing::evaluate_points design
    sizing::check_points design
    sizing::choose_psrr design
    sizing::choose_offset design
    return $design
}

# Command line: the parameter file to write, and optionally another targets table
proc sizing::main {arguments} {
    variable root
    set targets [file join $root sizing targets.txt]
    if {[llength $arguments] == 3 && [lindex $arguments 0] eq "-targets"} {
        set targets [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh sizing/size.tcl ?-targets TABLE? PARAMETERS"
        exit 2
    }
    if {[catch {
        set design [sizing::size $targets]
        foreach line [dict get $design reasons] {
            puts "size: $line"
        }
        sizing::print_report $design
        sizing::write_parameters $design [lindex $arguments 0]
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
    puts "size: wrote [lindex $arguments 0]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::main $argv
}
