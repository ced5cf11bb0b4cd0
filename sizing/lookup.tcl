# Device figures from the characterisation tables

namespace eval sizing {
    # Folder of the tables; tests point it at a copy
    variable data [file join $root sizing data]

    # Rows of this width carry the density law; narrower ones add edge effects
    variable lookup_width 100
}

# Table of one device kind, read once
proc sizing::device_table {kind} {
    variable data
    variable device_tables
    if {$kind ni {pfet nfet}} {
        return -code error "sizing: device kind '$kind' is not pfet or nfet"
    }
    if {![info exists device_tables($kind)]} {
        set device_tables($kind) [sizing::read_table [file join $data ${kind}_g5v0d10v5.txt]]
    }
    return $device_tables($kind)
}

# Forget the tables read so far
proc sizing::forget_tables {} {
    variable device_tables
    variable resistor_table
    variable filter_table
    array unset device_tables
    unset -nocomplain resistor_table filter_table
}

# Figures of a device of width W at drain current id, interpolated in log current density
# Per-width figures (gm, gds, cgg) scale with W, the 1/f coefficient with 1/W, the white density with 1/sqrt(W)
proc sizing::device_at {kind corner temp l w id} {
    variable lookup_width
    sizing::positive width $w
    sizing::positive current $id
    set table [sizing::device_table $kind]
    set rows [sizing::select $table [list corner $corner temp $temp l $l w $lookup_width]]
    if {[llength $rows] < 2} {
        return -code error "sizing: [dict get $table path] has [llength $rows] rows at $corner $temp C, L $l, W $lookup_width"
    }

    # Rows sorted by density
    set columns {id vgs vdsat gm gds cgg white gamma_n flicker slope}
    set indices {}
    foreach column $columns {
        lappend indices [sizing::column $table $column]
    }
    set points {}
    foreach row $rows {
        set point {}
        foreach column $columns index $indices {
            dict set point $column [lindex $row $index]
        }
        lappend points $point
    }
    set points [lsort -real -command [list apply {{a b} {
        expr {[dict get $a id] < [dict get $b id] ? -1 : [dict get $a id] > [dict get $b id]}
    }}] $points]

    # Bracketing rows
    set density [expr {$id / $w}]
    set low [expr {[dict get [lindex $points 0] id] / $lookup_width}]
    set high [expr {[dict get [lindex $points end] id] / $lookup_width}]
    if {$density < $low * (1 - 1e-9) || $density > $high * (1 + 1e-9)} {
        return -code error -errorcode {SIZING range} [format "sizing: %s density %.4g A/um at L %s lies outside the table's %.4g to %.4g A/um" \
            $kind $density $l $low $high]
    }
    set index 0
    while {$index < [llength $points] - 2 &&
            [dict get [lindex $points [expr {$index + 1}]] id] / $lookup_width < $density} {
        incr index
    }
    set below [lindex $points $index]
    set above [lindex $points [expr {$index + 1}]]
    set x0 [expr {log([dict get $below id] / $lookup_width)}]
    set x1 [expr {log([dict get $above id] / $lookup_width)}]
    set fraction [expr {(log($density) - $x0) / ($x1 - $x0)}]

    # Per-width values, log-interpolated where they are positive scales
    set scale [expr {double($w) / $lookup_width}]
    set figures [dict create kind $kind corner $corner temp $temp l $l w $w id $id]
    foreach column {gm gds cgg flicker gamma_n white} {
        set value [expr {exp(log([dict get $below $column]) + $fraction * (log([dict get $above $column]) - log([dict get $below $column])))}]
        switch $column {
            gm - gds - cgg {set value [expr {$value * $scale}]}
            flicker {set value [expr {$value / $scale}]}
            white {set value [expr {$value / sqrt($scale)}]}
        }
        dict set figures $column $value
    }
    foreach column {vgs vdsat slope} {
        dict set figures $column [expr {[dict get $below $column] + $fraction * ([dict get $above $column] - [dict get $below $column])}]
    }
    dict set figures gm_id [expr {[dict get $figures gm] / $id}]
    return $figures
}
