# Matched-pair Monte Carlo decks

namespace eval mismatch {
    variable devices {pfet sky130_fd_pr__pfet_g5v0d10v5 nfet sky130_fd_pr__nfet_g5v0d10v5}

    # Rough current factors, for overdrives near 0.25 V and 0.5 V
    variable current_factor {pfet 38e-6 nfet 110e-6}
    variable overdrive 0.25
    variable ratio 4
    variable supply 3.3

    variable defaults {fingers 1 multiplier 1 count 200 seed 1 mismatch 1 offsets {0 0} scales {1 1} shifts {0 0}}
}

# Kit model of a short device name
proc mismatch::model {device} {
    variable devices
    if {![dict exists $devices $device]} {
        return -code error "mismatch: unknown device '$device', known: [dict keys $devices]"
    }
    return [dict get $devices $device]
}

# Deck settings with defaults filled in and every value checked
proc mismatch::settings {spec} {
    variable defaults
    set spec [dict merge $defaults $spec]
    mismatch::model [dict get $spec device]
    foreach key {w l} {
        if {![dict exists $spec $key]} {
            return -code error "mismatch: no $key given"
        }
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "mismatch: $key '$value' is not a positive size"
        }
    }
    foreach key {fingers multiplier count seed} {
        set value [dict get $spec $key]
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "mismatch: $key '$value' is not a positive integer"
        }
    }
    foreach key {offsets scales shifts} {
        set values [dict get $spec $key]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]] ||
                ![string is double -strict [lindex $values 1]]} {
            return -code error "mismatch: $key '$values' is not two numbers"
        }
    }
    if {[dict get $spec mismatch] ni {0 1}} {
        return -code error "mismatch: switch '[dict get $spec mismatch]' is not 0 or 1"
    }
    lassign [dict get $spec shifts] first second
    if {[dict get $spec mismatch] && ($first != 0 || $second != 0)} {
        return -code error "mismatch: a threshold shift would replace the draw, so it needs mismatch 0"
    }
    return $spec
}

# Lower drain current of one device, from its total W/L
proc mismatch::current {spec} {
    variable current_factor
    variable overdrive
    dict with spec {}
    set factor [dict get $current_factor $device]
    return [expr {0.5 * $factor * $fingers * $multiplier * $w / $l * $overdrive ** 2}]
}

# Deck of diode-connected pairs fed by current sources that one control source scales
# Each side of a pair is its own instances with m = 1 unless the spec asks for more, so every
# instance gets its own draw. A planted offset is a series source that raises the measured
# gate-source voltage of that side, as a higher threshold would. A shift sets the model's own
# delvto of that side, which raises an NMOS threshold and lowers a PMOS one.
proc mismatch::deck {spec} {
    variable supply
    variable ratio
    set spec [mismatch::settings $spec]
    dict with spec {}
    set model [mismatch::model $device]
    set current [mismatch::current $spec]
    set lines [list "* $device pairs, W $w L $l, $fingers fingers, m $multiplier, $count pairs, seed $seed" \
        ".option seed=$seed"]
    lappend lines {*}[sizing::header tt 27 $mismatch]
    lappend lines "Vdd vdd 0 $supply" "Vctl ctl 0 1"

    # Pairs
    for {set pair 1} {$pair <= $count} {incr pair} {
        foreach side {a b} offset $offsets scale $scales {
            set node $side$pair
            set inner $node
            if {$offset != 0} {
                set inner i$node
                if {$device eq "nfet"} {
                    lappend lines "Vo$node $node $inner $offset"
                } else {
                    lappend lines "Vo$node $inner $node $offset"
                }
            }
            set width [expr {$w * $scale}]
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                if {$device eq "nfet"} {
                    set pins "$inner $inner 0 0"
                } else {
                    set pins "$inner $inner vdd vdd"
                }
                lappend lines "X${node}f$finger $pins $model w=$width l=$l nf=1 m=$multiplier"
            }
            if {$device eq "nfet"} {
                lappend lines "G$node 0 $node ctl 0 $current"
            } else {
                lappend lines "G$node $node 0 ctl 0 $current"
            }
        }
    }

    # Threshold shifts given to the model, then gate voltage difference and mean overdrive at both currents
    lappend lines ".control"
    foreach side {a b} shift $shifts {
        if {$shift == 0} {
            continue
        }
        for {set pair 1} {$pair <= $count} {incr pair} {
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                lappend lines "alter @m.x$side${pair}f$finger.m$model\[delvto\] = $shift"
            }
        }
    }
    foreach {step level} [list low 1 high $ratio] {
        lappend lines "alter vctl dc=$level" "op"
        for {set pair 1} {$pair <= $count} {incr pair} {
            if {$device eq "nfet"} {
                lappend lines "let d = v(a$pair) - v(b$pair)"
            } else {
                lappend lines "let d = v(b$pair) - v(a$pair)"
            }
            set terms {}
            foreach side {a b} {
                set path "@m.x$side${pair}f1.m$model"
                lappend terms "abs($path\[vgs\] - $path\[vth\])"
            }
            lappend lines "let o = ([join $terms { + }]) / 2" \
                "echo d${step}_$pair = \$&d" "echo o${step}_$pair = \$&o"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Threshold and current-factor differences of every pair in one deck's output, and mean overdrives
# Solving dVGS = dVT - (Vov / 2) dbeta/beta at both currents gives both, dbeta/beta in parts of one.
proc mismatch::parse {output count} {
    set figures [sizing::figures $output]
    set thresholds {}
    set factors {}
    set overdrives {0.0 0.0}
    for {set pair 1} {$pair <= $count} {incr pair} {
        foreach name {dlow dhigh olow ohigh} {
            set $name [sizing::figure $figures [string map {low low_ high high_} $name]$pair]
        }
        if {$olow <= 0 || $ohigh <= $olow} {
            return -code error "mismatch: pair $pair has overdrives $olow V and $ohigh V, not rising in strong inversion"
        }
        set factor [expr {2.0 * ($dlow - $dhigh) / ($ohigh - $olow)}]
        lappend thresholds [expr {$dlow + $olow / 2.0 * $factor}]
        lappend factors $factor
        set overdrives [list [expr {[lindex $overdrives 0] + $olow / $count}] \
            [expr {[lindex $overdrives 1] + $ohigh / $count}]]
    }
    if {[dict size $figures] != 4 * $count} {
        return -code error "mismatch: [dict size $figures] figures printed for $count pairs, not [expr {4 * $count}]"
    }
    return [list $thresholds $factors $overdrives]
}
