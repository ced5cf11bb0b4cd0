# Sizing targets

namespace eval sizing {}

# Read the targets table: name, value, unit, kind and words; anything garbled fails
proc sizing::read_targets {path} {
    if {![file readable $path]} {
        return -code error "sizing: no targets table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set targets [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            return -code error "sizing: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields name value unit kind about
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            return -code error "sizing: $path line $number has no target name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            return -code error "sizing: $path line $number gives '$value' for $name"
        }
        if {$kind ni {limit target}} {
            return -code error "sizing: $path line $number has kind '$kind', not limit or target"
        }
        if {[dict exists $targets $name]} {
            return -code error "sizing: $path names $name twice"
        }
        dict set targets $name [dict create value $value unit $unit kind $kind about $about]
    }
    if {[dict size $targets] == 0} {
        return -code error "sizing: $path holds no target"
    }
    return $targets
}

# One target's value, refused when the table lacks it
proc sizing::target {targets name} {
    if {![dict exists $targets $name]} {
        return -code error "sizing: the targets table has no $name"
    }
    return [dict get $targets $name value]
}

# Stop the sizing with one line that names the target
proc sizing::unmet {names message} {
    return -code error -errorcode [list SIZING {*}$names] "sizing: target [join $names { and }] not met: $message"
}
