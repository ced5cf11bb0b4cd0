#!/usr/bin/env tclsh
# Reference spread over corners

foreach part {spice table reference_decks} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval reference {
    variable candidates {beta threshold}
    variable table [file join $sizing::root sizing data reference.txt]
    variable columns {candidate corner temp iref ratio iavdd istartup isense}
    variable units {- - C uA 1 uA uA uA}

    # Least running current, start-up share and started fraction
    variable running_least 0.1e-6
    variable startup_most 0.01
    variable started_least 0.8

    # AVDD budget over all corners and the margin under it
    variable budget 300.0
    variable margin 0.9
}

# Refuse the zero-current state and a start-up device that stays on
proc reference::running {iref istartup} {
    variable running_least
    variable startup_most
    if {$iref < $running_least} {
        return -code error "reference: iref [format %.3g $iref] A is below [format %.3g $running_least] A, the zero-current state"
    }
    if {abs($istartup) > $startup_most * $iref} {
        return -code error "reference: start-up device carries [format %.3g $istartup] A, more than $startup_most of iref [format %.3g $iref] A"
    }
}

# Refuse a start-up transient that falls short of the running current
proc reference::started {ratio} {
    variable started_least
    if {![string is double -strict $ratio] || $ratio < $started_least} {
        return -code error "reference: current after the ramp is '$ratio' of its operating point, less than $started_least"
    }
}

# Table row of one candidate at one corner point, against the tt 27 C current, which is run when not given
proc reference::point {candidate corner temp {nominal {}}} {
    set figures [reference::operate $candidate $corner $temp]
    set iref [dict get $figures iref]
    if {$nominal eq ""} {
        if {$corner eq "tt" && $temp == 27} {
            set nominal $iref
        } else {
            set nominal [dict get [reference::operate $candidate tt 27] iref]
        }
    }
    set row [list $candidate $corner $temp [expr {$iref * 1e6}] [expr {$iref / $nominal}]]
    foreach name {iavdd istartup isense} {
        lappend row [expr {[dict get $figures $name] * 1e6}]
    }
    return $row
}

# Committed row of one candidate at one corner point, as a dict by column
proc reference::committed {candidate corner temp {path {}}} {
    variable table
    if {$path eq ""} {
        set path $table
    }
    set committed [sizing::read_table $path]
    set row [dict create]
    foreach column [dict get $committed columns] {
        dict set row $column [sizing::value $committed [list candidate $candidate corner $corner temp $temp] $column]
    }
    return $row
}

# Greatest and least ratio of each candidate, with their corner points
proc reference::spread {rows} {
    variable columns
    set ratio [lsearch -exact $columns ratio]
    set spread [dict create]
    foreach candidate [lsort -unique [lmap row $rows {lindex $row 0}]] {
        set own [lsearch -all -inline -exact -index 0 $rows $candidate]
        set ratios [lmap row $own {lindex $row $ratio}]
        foreach mode {greatest least} {
            set row [lindex $own [sizing::extreme $ratios $mode]]
            dict set spread $candidate $mode [list [lindex $row $ratio] [lindex $row 1] [lindex $row 2]]
        }
    }
    return $spread
}

# Nominal AVDD current in uA: the budget over the worst ratio, less the margin
# The worst ratio includes tt 27 C itself, so a value below 1 is refused
proc reference::nominal {worst} {
    variable budget
    variable margin
    if {![string is double -strict $worst] || $worst < 1.0} {
        return -code error "reference: worst ratio '$worst' is below 1, the ratio of tt 27 C itself"
    }
    return [expr {$margin * $budget / $worst}]
}

# Table notes: spread, nominal and start-up of each candidate
proc reference::notes {spread starts} {
    set notes {}
    dict for {candidate picks} $spread {
        lassign [dict get $picks greatest] worst corner temp
        lassign [dict get $picks least] least low_corner low_temp
        lappend notes [format "%s: worst ratio %.3f at %s %s C, least %.3f at %s %s C, nominal AVDD current %.1f uA" \
            $candidate $worst $corner $temp $least $low_corner $low_temp [reference::nominal $worst]]
    }
    dict for {candidate start} $starts {
        lappend notes [format "%s: after the AVDD ramp at ss -20 C, %.3f of its operating-point current at 50 us" \
            $candidate [dict get $start ratio]]
    }
    return $notes
}

proc reference::main {} {
    variable candidates
    variable table
    variable columns
    variable units
    set began [clock milliseconds]

    # Corner points
    set rows {}
    foreach candidate $candidates {
        set nominal {}
        foreach point [sizing::points] {
            lassign $point corner temp
            set row [reference::point $candidate $corner $temp $nominal]
            if {$nominal eq ""} {
                set nominal [expr {[lindex $row 3] * 1e-6}]
            }
            lappend rows $row
            puts [format "reference: %s %s %s C: iref %.4g uA, ratio %.3f, iavdd %.4g uA, start-up %.3g uA" \
                {*}[lrange $row 0 5] [lindex $row 6]]
        }
    }

    # Start-up transients
    set starts [dict create]
    foreach candidate $candidates {
        set start [reference::startup $candidate]
        dict set starts $candidate $start
        puts [format "reference: %s start-up at ss -20 C: %.4g uA at 50 us, %.3f of the operating point, start-up peak %.3g uA" \
            $candidate [expr {[dict get $start iref_ramp] * 1e6}] [dict get $start ratio] \
            [expr {[dict get $start istartup_peak] * 1e6}]]
    }

    # Table
    set spread [reference::spread $rows]
    set notes [reference::notes $spread $starts]
    sizing::write_table $table "Reference current over corners" "sizing/reference.tcl (make characterise)" \
        $columns $units $rows $notes
    foreach note $notes {
        puts "reference: $note"
    }
    puts "reference: wrote $table in [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]] s"

    # Refuse a candidate that does not start, after the table is written
    dict for {candidate start} $starts {
        reference::started [dict get $start ratio]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reference::main
}
