# Subthreshold PMOS filter section over corners

namespace eval filter {
    variable directory [file dirname [file normalize [info script]]]
}
source [file join $filter::directory spice.tcl]
source [file join $filter::directory table.tcl]
source [file join $filter::directory fit.tcl]

namespace eval filter {
    # Section device as the feedback PMOS with one replica copy on its input. The second section's
    # replica draws its current through the first, so it runs at a tenth of the current per device.
    variable width 1
    variable length 10
    variable sections {1 0.1}

    # Levels of the VWELL and VREF filters, and the test frequency
    variable levels {3.3 1.5}
    variable frequency 1e5

    # Drain held this far below the input
    variable offset 1e-3

    # Largest relative distance of the AC resistance from 1/gds
    variable agreement 0.05

    variable data [file join $directory data]
    variable generator "sizing/filter.tcl (make characterise)"
    variable columns {corner temp level section current r_section r_ac c_bypass}
    variable units {- C V 1 A ohm ohm F}
}

# Current per device of the feedback table's replica at tt 27 C
proc filter::current {} {
    variable data
    set table [sizing::read_table [file join $data feedback.txt]]
    set notes [join [dict get $table notes] \n]
    if {![regexp {Replica: ([0-9]+) copies} $notes -> copies]} {
        return -code error "filter: [dict get $table path] names no replica copies"
    }
    return [expr {[sizing::value $table {corner tt temp 27} current] / $copies}]
}

# Run folder of one corner point
proc filter::folder {corner temp} {
    return [string map {- m} "filter_${corner}_$temp"]
}

# Name of a level and section in node names
proc filter::tag {level section} {
    return [string map {. p} "${level}_$section"]
}

# One PMOS instance line, body on its source
proc filter::device {name drain gate source} {
    variable width
    variable length
    return "x$name $drain $gate $source $source sky130_fd_pr__pfet_g5v0d10v5 w=$width l=$length"
}

# Deck of one corner point: each section at each level, its replica on its input
proc filter::deck {corner temp current} {
    variable offset
    variable sections
    variable levels
    variable frequency
    set lines [list "Subthreshold PMOS filter section at $corner, $temp C" {*}[sizing::header $corner $temp]]

    # Keep gmin on the junctions far below the replica current, and resolve picoamperes
    lappend lines ".option gmin=1e-15 abstol=1e-18 reltol=1e-7 vntol=1e-10"

    # The input carries the AC and moves the replica and the gate with it; the output is held
    # just below it, because the charge model's derivatives flip between runs at VDS exactly zero
    foreach level $levels {
        foreach section $sections {
            set tag [filter::tag $level $section]
            lappend lines "vin$tag in$tag 0 dc $level ac 1" "vout$tag out$tag 0 dc [expr {$level - $offset}]" \
                "irep$tag gate$tag 0 [expr {$current * $section}]" \
                [filter::device section$tag out$tag gate$tag in$tag] [filter::device replica$tag gate$tag gate$tag in$tag]
        }
    }

    # Resistance as 1/gds, then the admittance from input to output at the test frequency
    lappend lines .control "set numdgt=10" op
    foreach level $levels {
        foreach section $sections {
            set tag [filter::tag $level $section]
            lappend lines "let r_$tag = 1/@m.xsection$tag.msky130_fd_pr__pfet_g5v0d10v5\[gds\]" "print r_$tag"
        }
    }
    lappend lines "ac lin 1 $frequency $frequency"
    foreach level $levels {
        foreach section $sections {
            set tag [filter::tag $level $section]
            lappend lines "let g_$tag = real(i(vout$tag))" "let b_$tag = imag(i(vout$tag))" "print g_$tag b_$tag"
        }
    }
    lappend lines .endc .end
    return $lines
}

# Rows of one ngspice output, one for each level and section
proc filter::rows {corner temp current output} {
    variable sections
    variable levels
    variable frequency
    variable agreement
    set figures [sizing::figures $output]
    set rows {}
    foreach level $levels {
        foreach section $sections {
            set tag [filter::tag $level $section]
            set resistance [sizing::positive "r_section at $level V" [sizing::figure $figures r_$tag]]

            # Current from the section into the held output
            set ac [expr {1.0 / [sizing::positive "AC conductance at $level V" [sizing::figure $figures g_$tag]]}]
            set bypass [sizing::positive "bypass susceptance at $level V" [sizing::figure $figures b_$tag]]
            if {abs($ac - $resistance) > $agreement * $resistance} {
                return -code error [format "filter: AC resistance %.6g misses 1/gds %.6g at %s V" $ac $resistance $level]
            }
            lappend rows [list $corner $temp $level $section [expr {$current * $section}] $resistance $ac \
                [expr {$bypass / (2 * acos(-1.0) * $frequency)}]]
        }
    }
    return $rows
}

# Rows of one corner point
proc filter::point {corner temp current} {
    set output [sizing::run [filter::folder $corner $temp] [filter::deck $corner $temp $current]]
    return [filter::rows $corner $temp $current $output]
}

proc filter::notes {} {
    variable offset
    variable width
    variable length
    variable frequency
    return [list \
        "Section pfet_g5v0d10v5 W $width um, L $length um, one finger, body on its input node, input at the level and output [format %g [expr {1e3 * $offset}]] mV below." \
        "Replica: one diode-connected copy, source and body on the section's input node, fed the feedback replica's current per device times the section column." \
        "r_section is 1/gds at that VDS. r_ac and c_bypass come from the admittance into the held output at [format %g $frequency] Hz with AC on the input, which moves the replica and the gate with it."]
}

proc filter::main {} {
    variable data
    variable columns
    variable units
    variable generator
    set start [clock milliseconds]
    set current [filter::current]
    set rows {}
    foreach point [sizing::points] {
        lassign $point corner temp
        puts "filter: $corner $temp C"
        lappend rows {*}[filter::point $corner $temp $current]
    }
    set path [file join $data filter.txt]
    sizing::write_table $path "Subthreshold PMOS filter section over corners" $generator $columns $units $rows [filter::notes]
    puts "filter: wrote $path"
    puts [format "filter: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    filter::main
}
