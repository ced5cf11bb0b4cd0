#!/usr/bin/env tclsh
# Resistor body check
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

set tolerance 0.01
set usage "usage: tclsh scripts/resbody.tcl SCHEMATIC EXTRACTED"

proc fail {status message} {
    puts "resbody: $message"
    puts "resbody: FAIL"
    exit $status
}

# Bodies of one netlist as {name w l}, w from the model name where the kit fixes it
proc bodies {path} {
    set netlist [netlist::subckt $path]
    set found {}
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__res_xhigh_po(?:_([0-9]+)p([0-9]+))?$} $model -> units fraction]} {
            continue
        }
        set params [dict get $device params]
        set name [dict get $device name]
        if {![dict exists $params l]} {
            return -code error "$name in $path has no l"
        }
        if {[dict exists $params w]} {
            set w [dict get $params w]
        } elseif {$units ne ""} {
            set w [expr {double("$units.$fraction")}]
        } else {
            return -code error "$name in $path has no w"
        }
        set l [dict get $params l]
        if {$w <= 0 || $l <= 0} {
            return -code error "$name in $path has a size that is not positive: w $w l $l"
        }
        lappend found [list $name $w $l]
    }
    return $found
}

# Relative error of an extracted size against the schematic's
proc error_of {drawn extracted} {
    return [expr {($extracted - $drawn) / $drawn}]
}

proc percent {value} {
    return [format "%+.3f %%" [expr {100.0 * $value}]]
}

if {[llength $argv] != 2} {
    fail 2 $usage
}
lassign $argv schematic extracted

# Read both netlists
foreach {role path} [list schematic $schematic extracted $extracted] {
    if {[catch {bodies $path} result]} {
        fail 2 "cannot read the $role netlist: $result"
    }
    set $role-bodies $result
}
if {[llength ${schematic-bodies}] == 0} {
    fail 2 "no res_xhigh_po body in $schematic"
}
if {[llength ${schematic-bodies}] != [llength ${extracted-bodies}]} {
    fail 1 "[llength ${schematic-bodies}] bodies in $schematic, [llength ${extracted-bodies}] in $extracted"
}

# Pair the bodies in order of width, then length
set drawn [lsort -real -index 1 [lsort -real -index 2 ${schematic-bodies}]]
set built [lsort -real -index 1 [lsort -real -index 2 ${extracted-bodies}]]

set worst [dict create w [list 0.0 [lindex $drawn 0 0]] l [list 0.0 [lindex $drawn 0 0]]]
set past 0
foreach one $drawn other $built {
    lassign $one name w l
    lassign $other ename ew el
    set errors [dict create w [error_of $w $ew] l [error_of $l $el]]
    set mark ""
    dict for {key value} $errors {
        if {abs($value) > abs([lindex [dict get $worst $key] 0])} {
            dict set worst $key [list $value $name]
        }
        if {abs($value) > $tolerance + 1e-12} {
            set mark "  past 1 %"
            set past 1
        }
    }
    puts [format "body %s w %g l %g, extracted %s w %g l %g: w %s, l %s%s" $name $w $l $ename $ew $el \
        [percent [dict get $errors w]] [percent [dict get $errors l]] $mark]
}

foreach key {w l} {
    lassign [dict get $worst $key] value name
    puts "worst $key error: [percent $value] ($name)"
}
if {$past} {
    fail 1 "a body is past 1 %"
}
puts "resbody: PASS, [llength $drawn] bodies"
