# Reference candidate decks

namespace eval reference {
    variable folder [file dirname [file normalize [info script]]]

    # Deck files that replace a candidate's own, by candidate name
    variable decks [dict create]

    # Kit device names inside each candidate
    variable nfet msky130_fd_pr__nfet_g5v0d10v5
    variable pfet msky130_fd_pr__pfet_g5v0d10v5

    # AVDD ramp and the time the started current is read
    variable avdd 3.3
    variable ramp 10e-6
    variable step 0.1e-6
    variable sample 50e-6
    variable stop 60e-6
}

# Deck file of a candidate
proc reference::deck {candidate} {
    variable folder
    variable decks
    if {[dict exists $decks $candidate]} {
        set path [dict get $decks $candidate]
    } else {
        set path [file join $folder reference_$candidate.sp]
    }
    if {![file readable $path]} {
        return -code error "reference: no deck $path for candidate $candidate"
    }
    return $path
}

proc reference::text {candidate} {
    set channel [open [reference::deck $candidate]]
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuit name that the deck defines
proc reference::subckt {candidate} {
    set names [regexp -all -inline -line {^\.subckt\s+(\S+)} [reference::text $candidate]]
    if {[llength $names] != 2} {
        return -code error "reference: [reference::deck $candidate] defines [expr {[llength $names] / 2}] subcircuits, not 1"
    }
    return [lindex $names 1]
}

# Sizes from the deck's .param lines, refused when a value is not a number
proc reference::sizes {candidate} {
    set sizes [dict create]
    foreach line [split [reference::text $candidate] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        set assignments [string trim $assignments]
        while {$assignments ne ""} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*(.*)$} $assignments -> name value assignments]} {
                return -code error "reference: [reference::deck $candidate] has a garbled .param line '$line'"
            }
            if {![string is double -strict $value]} {
                return -code error "reference: [reference::deck $candidate] gives $name the value '$value', not a number"
            }
            dict set sizes $name $value
        }
    }
    if {[dict size $sizes] == 0} {
        return -code error "reference: [reference::deck $candidate] has no sizes"
    }
    return $sizes
}

# Testbench lines around one candidate at one corner point
proc reference::bench {candidate corner temp supply} {
    set lines [list "* Reference $candidate at $corner, $temp C"]
    lappend lines {*}[sizing::header $corner $temp]
    lappend lines ".include [reference::deck $candidate]" "" "* Candidate and supply"
    lappend lines "xref avdd 0 pgate ngate [reference::subckt $candidate]" "vavdd avdd 0 $supply"
    return $lines
}

# Operating point deck
proc reference::operating_lines {candidate corner temp} {
    variable avdd
    variable nfet
    variable pfet
    set lines [reference::bench $candidate $corner $temp $avdd]
    lappend lines "" ".control" "op"
    foreach {name vector} [list \
            iref "@r.xref.xr.rend1\[i\]" \
            iavdd "-i(vavdd)" \
            istartup "@m.xref.xstart.$nfet\[id\]" \
            isense "@m.xref.xpulla.$pfet\[id\]" \
            vngate "v(ngate)" \
            vpgate "v(pgate)" \
            vsense "v(xref.sense)" \
            m1_id "@m.xref.xm1.$nfet\[id\]" \
            m1_gm "@m.xref.xm1.$nfet\[gm\]" \
            m1_gmbs "@m.xref.xm1.$nfet\[gmbs\]" \
            m1_vth "@m.xref.xm1.$nfet\[vth\]"] {
        lappend lines "let $name = $vector" "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Start-up deck: AVDD ramps from zero with every node at zero
proc reference::startup_lines {candidate corner temp} {
    variable avdd
    variable ramp
    variable sample
    variable step
    variable stop
    variable nfet
    set lines [reference::bench $candidate $corner $temp "pwl(0 0 $ramp $avdd)"]
    set start "@m.xref.xstart.$nfet\[id\]"
    lappend lines "" ".control" "save @r.xref.xr.rend1\[i\] $start"
    lappend lines "tran $step $stop uic"
    lappend lines "let iref = @r.xref.xr.rend1\[i\]" "let istartup = $start"
    lappend lines "meas tran iref_ramp find iref at=$sample" "meas tran istartup_peak max istartup"
    lappend lines "echo \"iref_ramp = \$&iref_ramp\"" "echo \"istartup_peak = \$&istartup_peak\""
    lappend lines ".endc" ".end"
    return $lines
}

# Named figures of an ngspice output, each one required
proc reference::readings {output names} {
    set figures [sizing::figures $output]
    set readings [dict create]
    foreach name $names {
        dict set readings $name [sizing::figure $figures $name]
    }
    return $readings
}

# Operating point of one candidate at one corner point, checked to be running
proc reference::operate {candidate corner temp} {
    set output [sizing::run reference/${candidate}_${corner}_$temp \
        [reference::operating_lines $candidate $corner $temp]]
    set figures [reference::readings $output {iref iavdd istartup isense vngate vpgate vsense
        m1_id m1_gm m1_gmbs m1_vth}]
    reference::running [dict get $figures iref] [dict get $figures istartup]
    return $figures
}

# Start-up transient against the operating point at the same corner point
proc reference::startup {candidate {corner ss} {temp -20}} {
    set running [dict get [reference::operate $candidate $corner $temp] iref]
    set output [sizing::run reference/${candidate}_startup_${corner}_$temp \
        [reference::startup_lines $candidate $corner $temp]]
    set figures [reference::readings $output {iref_ramp istartup_peak}]
    dict set figures iref $running
    dict set figures ratio [expr {[dict get $figures iref_ramp] / $running}]
    return $figures
}
