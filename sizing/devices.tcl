#!/usr/bin/env tclsh
# Device tables of the 5 V transistors

foreach part {spice table fit} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval devices {
    # Sweep: lengths and finger widths in um, current densities in A per square
    variable lengths {0.5 1 2 4}
    variable widths {1 10 100}
    variable densities {3e-9 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5}

    # Bias: drain-source magnitude in V, source tied to the body
    variable drain 1.0

    # Limits: saturation margin over vdsat in V, relative current match between the passes
    variable margin 0.1
    variable tolerance 1e-3

    # Noise: the white part is read at the first frequency, 1 Hz; 1/f is fitted over 1 Hz to 1 MHz
    variable white_index 0
    variable flicker_indices {0 5 10 15 20 25 30}
    variable generators {id rd rs rg rbps rbpd rbpb rbsb rbdb igs igd igb}

    # Servo gain and gate clamp in V, wide enough for every point of the sweep
    variable gain 1e6
    variable clamp 5.0

    variable columns {corner temp l w id vgs vds vdsat saturated gm gm_id gds cgg
        white gamma_n flicker slope fc}
    variable units {- C um um A V V V - S 1/V S F V/rtHz 1 V^2/Hz 1 Hz}
}

# Kit subcircuit of a device type
proc devices::model {type} {
    if {$type ni {pfet nfet}} {
        return -code error "devices: unknown device type '$type', known: pfet nfet"
    }
    return sky130_fd_pr__${type}_g5v0d10v5
}

# Sweep cases as length, width and drain current
proc devices::cases {} {
    variable lengths
    variable widths
    variable densities
    set cases {}
    foreach l $lengths {
        foreach w $widths {
            foreach density $densities {
                lappend cases [list $l $w [expr {$density * $w / $l}]]
            }
        }
    }
    return $cases
}

# Print lines for a figure computed by ngspice, with ten digits
proc devices::echo {name expression} {
    return [list "let $name = $expression" "print $name"]
}

# Run folder of one deck
proc devices::folder {type corner temp pass} {
    return devices_${type}_${corner}_[string map {- m} $temp]_$pass
}

# Pass 1: servo deck; each gate is driven so that its drain sits at the fixed VDS
proc devices::servo_deck {type corner temp cases} {
    variable drain
    variable gain
    variable clamp
    set model [devices::model $type]
    set sign [expr {$type eq "pfet" ? -1 : 1}]
    set lines [list "* $model operating points, $corner $temp C" {*}[sizing::header $corner $temp]]
    set index 0
    foreach case $cases {
        lassign $case l w id
        incr index
        lappend lines "X$index d$index g$index 0 0 $model l=$l w=$w nf=1"

        # Feed the drain current; a pfet drain sinks it to a negative node
        if {$type eq "pfet"} {
            lappend lines "I$index d$index 0 $id"
        } else {
            lappend lines "I$index 0 d$index $id"
        }

        # Clamp the servo, because an unclamped gate can settle on a gate-leakage solution at hundreds of volts
        lappend lines "E$index g$index 0 TABLE {$gain*(v(d$index)-v(target))} = (-$clamp -$clamp) ($clamp $clamp)"
    }
    lappend lines "Vtarget target 0 [expr {$sign * $drain}]"
    lappend lines ".option reltol=1e-6 abstol=1e-15 vntol=1e-10 gmin=1e-15" .control "set numdgt=10" op
    for {set index 1} {$index <= [llength $cases]} {incr index} {
        lappend lines {*}[devices::echo o${index}_vg v(g$index)] {*}[devices::echo o${index}_vd v(d$index)]
        foreach parameter {id gm gds cgg cgso cgdo cgbo vdsat} {
            lappend lines {*}[devices::echo o${index}_$parameter "@m.x$index.m$model\[$parameter\]"]
        }
    }
    lappend lines .endc .end
    return $lines
}

# Operating points from pass 1 output; pfet voltages become magnitudes
proc devices::operating_points {type output cases} {
    variable drain
    set figures [sizing::figures $output]
    set sign [expr {$type eq "pfet" ? -1 : 1}]
    set points {}
    set index 0
    foreach case $cases {
        incr index
        set point [dict create l [lindex $case 0] w [lindex $case 1] id [lindex $case 2]]
        foreach name {vg vd id gm gds cgg cgso cgdo cgbo vdsat} {
            dict set point op_$name [sizing::figure $figures o${index}_$name]
        }
        dict set point vgs [expr {$sign * [dict get $point op_vg]}]
        dict set point vds [expr {$sign * [dict get $point op_vd]}]

        # Add the overlaps, because the model's cgg leaves them out
        dict set point gate [expr {[dict get $point op_cgg] + [dict get $point op_cgso] +
            [dict get $point op_cgdo] + [dict get $point op_cgbo]}]

        # Refuse a point whose servo did not hold the drain
        if {abs([dict get $point vds] - $drain) > 1e-3} {
            return -code error "devices: case $index ($case) has its drain at [dict get $point op_vd] V, not [expr {$sign * $drain}] V"
        }
        if {[dict get $point op_gm] <= 0} {
            return -code error "devices: case $index ($case) has gm [dict get $point op_gm]"
        }
        lappend points $point
    }
    return $points
}

# Fail when a measured current strays from its expected value by more than the tolerance
proc devices::matched {what expected measured} {
    variable tolerance
    foreach value [list $expected $measured] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            return -code error "devices: $what: '$value' is not a number"
        }
    }
    if {$expected == 0 || abs($measured - $expected) > $tolerance * abs($expected)} {
        return -code error "devices: $what is $measured A, expected $expected A within [expr {100 * $tolerance}] %"
    }
    return 1
}

# Saturation flag: |VDS| above vdsat by more than the margin
proc devices::saturated {vds vdsat} {
    variable margin
    if {![string is double -strict $vdsat] || $vdsat <= 0} {
        return -code error "devices: vdsat '$vdsat' is not a positive number"
    }
    return [expr {abs($vds) > $vdsat + $margin ? "yes" : "no"}]
}

source [file join [file dirname [file normalize [info script]]] devices_noise.tcl]

# Rows of one device at one corner point
proc devices::rows {type corner temp {cases {}}} {
    if {$cases eq ""} {
        set cases [devices::cases]
    }
    set kelvin [expr {$temp + 273.15}]

    # Pass 1: operating points under the servo
    set output [sizing::run [devices::folder $type $corner $temp op] [devices::servo_deck $type $corner $temp $cases]]
    set points [devices::operating_points $type $output $cases]

    # Pass 2: noise at the same gate voltages
    set output [sizing::run [devices::folder $type $corner $temp noise] [devices::noise_deck $type $corner $temp $points]]
    set noises [devices::noises $type $output $points]

    set rows {}
    foreach point $points noise $noises {
        set gm [dict get $point op_gm]
        set id [dict get $point id]
        set white [devices::white [dict get $noise white] $gm]
        lassign [devices::flicker [dict get $noise frequencies] [dict get $noise flicker] $gm] slope flicker
        set gamma [expr {$white ** 2 * $gm / (4.0 * $sizing::boltzmann * $kelvin)}]
        lappend rows [list $corner $temp [dict get $point l] [dict get $point w] $id \
            [dict get $point vgs] [dict get $point vds] [dict get $point op_vdsat] \
            [devices::saturated [dict get $point vds] [dict get $point op_vdsat]] \
            $gm [expr {$gm / $id}] [dict get $point op_gds] [dict get $point gate] \
            $white $gamma $flicker $slope [devices::corner $flicker $slope $white]]
    }
    return $rows
}

# Header notes of a table
proc devices::notes {type} {
    variable drain
    variable margin
    variable tolerance
    set notes [list \
        "[devices::model $type], one finger (nf 1), no diffusion areas, swept at |VDS| = $drain V and VSB = 0" \
        "every current is forced by a servo on the gate; pass 2 reruns each gate voltage and matches the currents within [expr {100 * $tolerance}] %" \
        "saturated: |VDS| above vdsat + $margin V" \
        "cgg: gate capacitance with the overlaps (the model's cgg plus cgso, cgdo and cgbo)" \
        "white: gate-referred white density, the sum of every generator but 1/f at 1 Hz over gm" \
        "gamma_n: white drain current noise over 4 k T gm" \
        "flicker: gate-referred 1/f density at 1 Hz fitted as flicker / f^slope over 1 Hz to 1 MHz; fc: where it meets the white density"]
    if {$type eq "pfet"} {
        lappend notes "id, vgs, vds and vdsat are magnitudes"
    }
    return $notes
}

# Write the table of one device type over every corner point
proc devices::table {type path} {
    set rows {}
    foreach point [sizing::points] {
        lassign $point corner temp
        puts "devices: $type $corner $temp C"
        flush stdout
        lappend rows {*}[devices::rows $type $corner $temp]
    }
    sizing::write_table $path "[devices::model $type] at [llength [sizing::points]] corner points" \
        "sizing/devices.tcl (make characterise)" $devices::columns $devices::units $rows [devices::notes $type]
    puts "devices: wrote [llength $rows] rows to $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach type {pfet nfet} {
        devices::table $type [file join $sizing::root sizing data ${type}_g5v0d10v5.txt]
    }
}
