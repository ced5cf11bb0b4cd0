# Feedback calibration and table

namespace eval feedback {
    variable columns {corner temp gate r_fixed ratio_fixed current vg_replica r_replica ratio_replica r_fixed_step r_replica_step}
    variable units {- C V ohm 1 A V ohm 1 ohm ohm}
}

# Next guess of a secant on y(x), aimed at y = 0
proc feedback::secant {x0 y0 x1 y1} {
    if {$y1 == $y0} {
        return -code error "feedback: secant from $x0 and $x1 has no slope"
    }
    return [expr {$x1 - $y1 * ($x1 - $x0) / double($y1 - $y0)}]
}

# Whether a resistance lies within the tolerance of the target
proc feedback::close {resistance} {
    variable target
    variable tolerance
    return [expr {abs($resistance / double($target) - 1.0) <= $tolerance}]
}

# Gate voltage and replica current that give the target at tt 27 C, and the runs taken
proc feedback::calibrate {{limit {}}} {
    variable target
    variable gates
    variable currents
    variable tolerance
    variable tries
    if {$limit eq ""} {
        set limit $tries
    }

    # Log distance from the target, on the gate for the fixed device and log current for the replica
    set history {}
    lassign $gates gate_before gate
    lassign $currents current_before current
    set values [feedback::measure tt 27 $gate_before $current_before]
    set fixed_before [expr {log(double([dict get $values r_fixed]) / $target)}]
    set replica_before [expr {log(double([dict get $values r_replica]) / $target)}]
    for {set run 2} {$run <= $limit} {incr run} {
        set values [feedback::measure tt 27 $gate $current]
        set fixed [dict get $values r_fixed]
        set replica [dict get $values r_replica]
        puts [format "feedback: run %d, gate %.6f V gives %.6g ohm, %.6g A gives %.6g ohm" \
            $run $gate $fixed $current $replica]
        if {[feedback::close $fixed] && [feedback::close $replica]} {
            return [list $gate $current $run]
        }

        # Secant steps, each held once its resistance is close
        set fixed_distance [expr {log(double($fixed) / $target)}]
        set replica_distance [expr {log(double($replica) / $target)}]
        if {![feedback::close $fixed]} {
            set next [feedback::secant $gate_before $fixed_before $gate $fixed_distance]
            set gate_before $gate
            set fixed_before $fixed_distance
            set gate $next
        }
        if {![feedback::close $replica]} {
            set next [feedback::secant [expr {log($current_before)}] $replica_before \
                [expr {log($current)}] $replica_distance]
            set current_before $current
            set replica_before $replica_distance
            set current [expr {exp($next)}]
        }
    }
    return -code error "feedback: no gate and current within $tolerance of $target ohm after $limit runs"
}

# Row of one corner point; with no reference the point is its own
proc feedback::point {corner temp gate current {reference {}}} {
    set values [feedback::measure $corner $temp $gate $current]
    if {$reference eq ""} {
        set reference [list [dict get $values r_fixed] [dict get $values r_replica]]
    }
    lassign $reference fixed replica
    return [list $corner $temp $gate [dict get $values r_fixed] [expr {[dict get $values r_fixed] / double($fixed)}] \
        $current [dict get $values vg_replica] [dict get $values r_replica] \
        [expr {[dict get $values r_replica] / double($replica)}] \
        [dict get $values r_fixed_step] [dict get $values r_replica_step]]
}

# Rows of least and greatest ratio in one ratio column
proc feedback::span {rows column} {
    variable columns
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        return -code error "feedback: no column $column"
    }
    set ratios [lmap row $rows {lindex $row $index}]
    return [list [lindex $rows [sizing::extreme $ratios least]] [lindex $rows [sizing::extreme $ratios greatest]]]
}

proc feedback::notes {gate current} {
    variable width
    variable length
    variable copies
    variable level
    variable well
    variable target
    variable step
    return [list \
        "Device pfet_g5v0d10v5 W $width um, L $length um, one finger, source and drain at $level V, body on VWELL at $well V." \
        "Fixed gate at [format %.6g $gate] V, chosen at tt 27 C for [format %g $target] ohm and held at every point." \
        "Replica: $copies copies of the device in parallel, diode-connected, source at $level V, fed [format %.6g $current] A chosen at tt 27 C for [format %g $target] ohm." \
        "Resistance as 1/gds at VDS = 0. The step columns repeat it from the source current at drain steps of +-[format %g [expr {$step * 1e3}]] mV."]
}

proc feedback::main {} {
    variable data
    variable columns
    variable units
    variable generator
    set start [clock milliseconds]

    # Gate and replica current at tt 27 C
    puts "feedback: calibrating at tt 27 C"
    lassign [feedback::calibrate] gate current runs

    # Corner points, tt at 27 C first
    set rows {}
    set reference {}
    foreach point [sizing::points] {
        lassign $point corner temp
        puts "feedback: $corner $temp C"
        set row [feedback::point $corner $temp $gate $current $reference]
        if {$reference eq ""} {
            set reference [list [lindex $row 3] [lindex $row 7]]
        }
        lappend rows $row
    }

    set path [file join $data feedback.txt]
    sizing::write_table $path "Subthreshold PMOS feedback resistance over corners" $generator \
        $columns $units $rows [feedback::notes $gate $current]
    puts "feedback: wrote $path"

    # Span of each biasing
    foreach column {ratio_fixed ratio_replica} index {4 8} {
        lassign [feedback::span $rows $column] least greatest
        puts [format "feedback: %s from x%.4g (%s %s C) to x%.4g (%s %s C)" $column \
            [lindex $least $index] {*}[lrange $least 0 1] [lindex $greatest $index] {*}[lrange $greatest 0 1]]
    }
    puts [format "feedback: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}
