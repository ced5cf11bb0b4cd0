# MiM and xhigh_po tables

namespace eval passives {
    variable generator "sizing/passives.tcl (make characterise)"
}

# Columns and units of each table
proc passives::layout {table} {
    variable sizes
    variable lengths
    switch -- $table {
        mim {
            set columns {corner temp per_area per_perimeter}
            set units {- C fF/um2 fF/um}
            foreach size $sizes {
                lappend columns [passives::name c {*}$size]
                lappend units fF
            }
        }
        xhigh_po {
            set columns {corner temp w sheet end}
            set units {- C um ohm/sq ohm}
            foreach l $lengths {
                lappend columns [string map {. p} r_l$l]
                lappend units ohm
            }
        }
        corners {
            set columns {corner temp cap_ratio res_ratio rc_ratio rc_least rc_greatest}
            set units {- C 1 1 1 1 1}
        }
        default {
            return -code error "passives: no table '$table'"
        }
    }
    return [list $columns $units]
}

# Path of each table
proc passives::path {table} {
    variable data
    set names {mim mim.txt xhigh_po xhigh_po.txt corners passive_corners.txt}
    if {![dict exists $names $table]} {
        return -code error "passives: no table '$table'"
    }
    return [file join $data [dict get $names $table]]
}

# Notes of each table
proc passives::notes {table} {
    variable sizes
    variable lengths
    variable bias
    variable frequency
    variable cap_reference
    variable res_reference
    set size_list [join [lmap size $sizes {join $size " x "}] ", "]
    switch -- $table {
        mim {
            return [list \
                "Capacitance from the imaginary current of an AC run at [format %g [expr {$frequency / 1e6}]] MHz across c0 and c1." \
                "Fit over $size_list um: C = per_area W L + per_perimeter 2 (W + L)."]
        }
        xhigh_po {
            return [list \
                "Resistance at $bias V across r0 and r1, with r1 and sub on ground, at lengths [join $lengths {, }] um." \
                "Fit per width: R = sheet L / W + 2 end. The end holds both heads less the body length that the model removes, so it reads negative on narrow widths."]
        }
        corners {
            return [list \
                "Ratios against tt at 27 C of the [join $cap_reference { x }] um MiM and the [join $res_reference { x }] um xhigh_po." \
                "rc_least and rc_greatest span every MiM size and resistor measured."]
        }
    }
}

# Least and greatest RC rows of the corner table
proc passives::span {rows} {
    set least [lmap row $rows {lindex $row 5}]
    set greatest [lmap row $rows {lindex $row 6}]
    return [list [lindex $rows [sizing::extreme $least least]] \
        [lindex $rows [sizing::extreme $greatest greatest]]]
}

proc passives::write {table rows} {
    variable generator
    lassign [passives::layout $table] columns units
    set titles {mim "MiM capacitance over corners" xhigh_po "xhigh_po resistance over corners"
        corners "Passive corner ratios against tt at 27 C"}
    sizing::write_table [passives::path $table] [dict get $titles $table] $generator \
        $columns $units $rows [passives::notes $table]
}

proc passives::main {} {
    set start [clock milliseconds]
    set reference {}
    set tables {mim {} xhigh_po {} corners {}}

    # Corner points, tt at 27 C first
    foreach point [sizing::points] {
        lassign $point corner temp
        puts "passives: $corner $temp C"
        set result [passives::point $corner $temp $reference]
        if {$reference eq ""} {
            set reference [dict get $result values]
        }
        dict lappend tables mim [dict get $result mim]
        dict lappend tables xhigh_po {*}[dict get $result xhigh_po]
        dict lappend tables corners [dict get $result corners]
    }

    # Tables
    dict for {table rows} $tables {
        passives::write $table $rows
        puts "passives: wrote [passives::path $table]"
    }

    # Span of the RC product
    lassign [passives::span [dict get $tables corners]] least greatest
    puts [format "passives: RC from x%.4f (%s %s C) to x%.4f (%s %s C)" \
        [lindex $least 5] {*}[lrange $least 0 1] [lindex $greatest 6] {*}[lrange $greatest 0 1]]
    puts [format "passives: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}
