#!/usr/bin/env tclsh
# Arrolay layout checker

namespace eval checker {
    variable rules {centroid units dummies orientation ring metal wells match}

    # Rule procs by group kind
    variable rule_procs [dict create \
        gate    {centroid rule_centroid units rule_units dummies rule_dummies orientation rule_orientation ring rule_ring
                 metal rule_metal wells rule_wells match rule_match} \
        passive {centroid rule_centroid units rule_units dummies rule_passive_dummies orientation rule_passive_orientation
                 ring rule_ring metal rule_passive_metal wells rule_passive_wells match rule_match}]
}

# Checker parts
apply {{folder} {
    foreach part {read geometry group gate passive core mim} {
        if {[catch {uplevel #0 [list source [file join $folder $part.tcl]]} message]} {
            puts "ERROR: checker part $part.tcl can't be loaded: $message"
            exit 2
        }
    }
}} [file dirname [file normalize [info script]]]

# Judge every group
proc checker::judge {facts match} {
    variable rules
    variable rule_procs
    set cell [dict get $facts cell]
    set lines [list "check: $cell"]
    set failures 0
    dict for {group spec} [dict get $match groups] {
        set kind [expr {[dict get $spec type] in {mim res} ? "passive" : "gate"}]
        set layout [${kind}_layout $facts $spec]
        if {$kind eq "passive"} {
            set nothing "no member units in the layout"
            set reasons [dict values [dict get $layout absent]]
            if {[llength $reasons]} {
                append nothing " ([join $reasons {, }])"
            }
        } else {
            set nothing "no member fingers in the layout"
        }
        set empty [expr {[dict size [dict get $layout owner]] == 0}]
        foreach rule $rules {
            if {$empty && $rule ne "match"} {
                set result [list 0 $nothing]
            } else {
                set result [[dict get $rule_procs $kind $rule] $facts $match $spec $layout]
            }
            lassign $result ok text
            if {$ok} {
                lappend lines "$rule $group: pass, $text"
            } else {
                lappend lines "FAIL $rule $group: $text"
                incr failures
            }
        }
    }
    if {$failures} {
        lappend lines "check: $cell fails $failures rules"
    } else {
        lappend lines "check: $cell passes"
    }
    return [list [expr {$failures > 0}] $lines]
}

# Read and judge both inputs
proc checker::run {facts_path match_path} {
    set code [catch {
        set facts [read_facts $facts_path]
        set match [read_match $match_path]
        if {[dict get $facts cell] ne [dict get $match cell]} {
            unreadable "facts name cell [dict get $facts cell], match names cell [dict get $match cell]"
        }
    } message options]
    if {$code} {
        if {[dict get $options -errorcode] ne {CHECKER INPUT}} {
            return [list 2 [list "ERROR: checker failed reading the inputs: $message"]]
        }
        return [list 2 [list "ERROR: $message"]]
    }
    if {[catch {judge $facts $match} result]} {
        return [list 2 [list "ERROR: checker failed judging [dict get $facts cell]: $result"]]
    }
    return $result
}

# Command line
proc checker::main {arguments} {
    if {[llength $arguments] != 2} {
        puts "ERROR: usage: tclsh checker/check.tcl FACTS MATCH"
        return 2
    }
    lassign [run {*}$arguments] code lines
    puts [join $lines \n]
    return $code
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    exit [checker::main $argv]
}
