# Subthreshold PMOS feedback resistance over corners

namespace eval feedback {
    variable directory [file dirname [file normalize [info script]]]
}
source [file join $feedback::directory spice.tcl]
source [file join $feedback::directory table.tcl]
source [file join $feedback::directory fit.tcl]

namespace eval feedback {
    # Feedback device and replica copies of it in parallel
    variable width 1
    variable length 10
    variable copies 4

    # CSA input level, well and resistance at tt 27 C
    variable level 1.2
    variable well 3.3
    variable target 1e9

    # Drain step of the second method and drain swing of the forward current
    variable step 1e-3
    variable swing 0.2

    # Largest relative distance of the step resistance from 1/gds
    variable agreement 0.02

    # Calibration: starting gates and currents, tolerance and runs allowed
    variable gates {0.0 -0.1}
    variable currents {80e-12 120e-12}
    variable tolerance 1e-3
    variable tries 12

    variable data [file join $directory data]
    variable generator "sizing/feedback.tcl (make characterise)"
}

# Run folder of one corner point
proc feedback::folder {corner temp} {
    return [string map {- m} "feedback_${corner}_$temp"]
}

# One PMOS instance line
proc feedback::device {name drain gate source} {
    variable width
    variable length
    variable well
    return "x$name $drain $gate $source well sky130_fd_pr__pfet_g5v0d10v5 w=$width l=$length"
}

# Drain currents of one device at its level, a step up and down, and a swing below
proc feedback::steps {name} {
    variable level
    variable step
    variable swing
    set lines {}
    foreach {suffix drain} [list up [expr {$level + $step}] down [expr {$level - $step}] \
            forward [expr {$level - $swing}]] {
        lappend lines "alter vd$name dc = $drain" op "let ${name}_$suffix = i(vs$name)" "print ${name}_$suffix"
    }
    lappend lines "alter vd$name dc = $level"
    return $lines
}

# Deck of one corner point: a fixed-gate device and a replica-biased device, apart
proc feedback::deck {corner temp gate current} {
    variable copies
    variable level
    variable well
    set lines [list "Subthreshold PMOS feedback at $corner, $temp C" {*}[sizing::header $corner $temp]]

    # Keep gmin on the junctions far below the replica current, and resolve picoamperes
    lappend lines ".option gmin=1e-15 abstol=1e-18 reltol=1e-7 vntol=1e-10"
    lappend lines "vwell well 0 $well"

    # Fixed gate
    lappend lines "vgate gate 0 $gate" "vsfix sfix 0 $level" "vdfix dfix 0 $level" \
        [feedback::device fix dfix gate sfix]

    # Replica-biased gate
    lappend lines "irep replica 0 $current" "vsrep srep 0 $level"
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines [feedback::device rep$copy replica replica srep]
    }
    lappend lines "vsfeed sfeed 0 $level" "vdfeed dfeed 0 $level" [feedback::device feed dfeed replica sfeed]

    # Resistance as 1/gds at VDS = 0, then the drain steps
    lappend lines .control "set numdgt=10" op
    foreach name {fix feed} {
        lappend lines "let r_$name = 1/@m.x$name.msky130_fd_pr__pfet_g5v0d10v5\[gds\]" \
            "let ${name}_zero = i(vs$name)" "print r_$name ${name}_zero"
    }
    lappend lines "let vg_replica = v(replica)" "print vg_replica"
    foreach name {fix feed} {
        lappend lines {*}[feedback::steps $name]
    }
    lappend lines .endc .end
    return $lines
}

# Refuse a step resistance that misses 1/gds by more than the agreement
proc feedback::agree {name gds step} {
    variable agreement
    set distance [expr {abs($step - $gds) / double($gds)}]
    if {$distance > $agreement} {
        return -code error [format "feedback: %s step resistance %.6g misses 1/gds %.6g by %.3g %%, more than %.3g %%" \
            $name $step $gds [expr {100 * $distance}] [expr {100 * $agreement}]]
    }
}

# Figures of one ngspice output: both resistances by both methods and both forward currents
proc feedback::values {output} {
    variable step
    set figures [sizing::figures $output]
    set values [dict create vg_replica [sizing::figure $figures vg_replica]]
    foreach {name label} {fix fixed feed replica} {
        set gds [sizing::positive "r_$label" [sizing::figure $figures r_$name]]
        foreach suffix {zero up down forward} {
            set $suffix [sizing::figure $figures ${name}_$suffix]
        }
        set resistance [sizing::positive "r_${label}_step" [expr {2.0 * $step / ($up - $down)}]]
        feedback::agree $label $gds $resistance
        dict set values r_$label $gds
        dict set values r_${label}_step $resistance
        dict set values i_$label [sizing::positive "i_$label" [expr {$zero - $forward}]]
    }
    return $values
}

# Figures of one corner point
proc feedback::measure {corner temp gate current} {
    set output [sizing::run [feedback::folder $corner $temp] [feedback::deck $corner $temp $gate $current]]
    return [feedback::values $output]
}

source [file join $feedback::directory feedback_tables.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    feedback::main
}
