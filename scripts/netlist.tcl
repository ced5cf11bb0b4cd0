# SPICE subcircuit reader

namespace eval netlist {}

# Join continuation lines and drop comments
proc netlist::lines {path} {
    if {![file readable $path]} {
        return -code error "netlist: no readable file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                return -code error "netlist: continuation with no line before it in $path"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# SPICE number with an optional scale suffix
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        return -code error "netlist: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Read the first subcircuit: a dict of name, ports and devices
# Each device is a dict of name, model, nodes and params, the params in lower case
# Wiring holds the extracted C and R elements, each a dict of name, nodes and value
proc netlist::subckt {path} {
    set name ""
    set ports {}
    set devices {}
    set wiring {}
    set ended 0
    foreach line [lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                break
            }
            set name [lindex $fields 1]
            set ports [lrange $fields 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        if {$name eq "" || [string index $first 0] eq "."} {
            continue
        }
        # Keep extracted wiring capacitors and resistors apart from devices
        if {[string index $first 0] in {c r}} {
            if {[llength $fields] != 4 || [catch {number [lindex $fields 3]} value]} {
                return -code error "netlist: unparsed wiring element in $path: $line"
            }
            lappend wiring [dict create name [lindex $fields 0] nodes [lrange $fields 1 2] value $value]
            continue
        }
        if {[string index $first 0] ne "x"} {
            return -code error "netlist: element other than a kit subcircuit in $path: $line"
        }
        set model_at [lsearch -regexp $fields {^sky130_fd_pr__}]
        if {$model_at < 2} {
            return -code error "netlist: no kit model in device line of $path: $line"
        }
        set params [dict create]
        foreach field [lrange $fields [expr {$model_at + 1}] end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key text] || [catch {number $text} value]} {
                return -code error "netlist: unparsed parameter '$field' in $path: $line"
            }
            dict set params [string tolower $key] $value
        }
        lappend devices [dict create name [lindex $fields 0] model [lindex $fields $model_at] \
            nodes [lrange $fields 1 [expr {$model_at - 1}]] params $params]
    }
    if {$name eq ""} {
        return -code error "netlist: no .subckt line in $path"
    }
    if {!$ended} {
        return -code error "netlist: no .ends line in $path"
    }
    return [dict create name $name ports $ports devices $devices wiring $wiring]
}

# Parameter of a device, refused when absent
proc netlist::param {device key} {
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        return -code error "netlist: device [dict get $device name] has no $key"
    }
    return [dict get $params $key]
}
