# Rerun rows against a committed table

namespace eval compare {}

# Differences of rerun rows from the table rows with equal key columns; an empty list agrees
proc compare::rows {path keys rows tolerance} {
    set table [sizing::read_table $path]
    set columns [dict get $table columns]
    set differences {}
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            return -code error "compare: row '$row' has [llength $row] fields, not [llength $columns]"
        }

        # Table row of the same key
        set conditions {}
        foreach key $keys {
            lappend conditions $key [lindex $row [sizing::column $table $key]]
        }
        set found [sizing::select $table $conditions]
        if {[llength $found] != 1} {
            return -code error "compare: [llength $found] rows of $path meet '$conditions', not 1"
        }
        set committed [lindex $found 0]

        # Fields within the relative tolerance, words equal
        foreach column $columns unit [dict get $table units] value $row old $committed {
            if {$unit eq "-"} {
                set same [expr {$value eq $old}]
            } else {
                set same [expr {abs($value - $old) <= $tolerance * max(abs($value), abs($old))}]
            }
            if {!$same} {
                lappend differences "$conditions $column: [format %.6g $value] against $old"
            }
        }
    }
    return $differences
}
