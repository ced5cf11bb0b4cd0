# MiM and xhigh_po over corners

namespace eval passives {
    variable directory [file dirname [file normalize [info script]]]
}
source [file join $passives::directory spice.tcl]
source [file join $passives::directory table.tcl]
source [file join $passives::directory fit.tcl]

namespace eval passives {
    # MiM sizes as W and L
    variable sizes {{5 5} {10 10} {20 20} {10 40}}

    # Resistor widths of the primitives and the lengths measured
    variable widths {0.35 0.69 1.41 2.85 5.73}
    variable lengths {5 10 20}

    # Bias and test frequency
    variable bias 0.1
    variable frequency 1e6

    # Devices behind the corner ratios: the Cf unit and a shaper resistor
    variable cap_reference {10 10}
    variable res_reference {1.41 20}

    # Largest relative distance of a measured value from its fit
    variable residual 0.01

    variable data [file join $directory data]
}

# Figure name of one device, dots spelt as p
proc passives::name {kind w l} {
    return [string map {. p} "${kind}_w${w}_l${l}"]
}

# Run folder of one corner point
proc passives::folder {corner temp} {
    return [string map {- m} "passives_${corner}_$temp"]
}

# Deck of one corner point: every MiM size on an AC source and every resistor on a DC source
proc passives::deck {corner temp} {
    variable sizes
    variable widths
    variable lengths
    variable bias
    variable frequency
    set lines [list "MiM and xhigh_po at $corner, $temp C" {*}[sizing::header $corner $temp]]

    # MiM capacitors
    foreach size $sizes {
        lassign $size w l
        set name [passives::name c $w $l]
        lappend lines "v$name n$name 0 dc 0 ac 1" \
            "x$name n$name 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    }

    # Resistors with r1 and sub on ground
    foreach w $widths {
        foreach l $lengths {
            set name [passives::name r $w $l]
            lappend lines "v$name n$name 0 $bias" \
                "x$name n$name 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l"
        }
    }

    # Resistances from the operating point, capacitances from the imaginary current
    lappend lines .control "set numdgt=10" op
    foreach w $widths {
        foreach l $lengths {
            set name [passives::name r $w $l]
            lappend lines "let $name = -$bias/i(v$name)" "print $name"
        }
    }
    lappend lines "ac lin 1 $frequency $frequency"
    foreach size $sizes {
        set name [passives::name c {*}$size]
        lappend lines "let $name = -1e15*imag(i(v$name))/(2*pi*$frequency)" "print $name"
    }
    lappend lines .endc .end
    return $lines
}

# Figures of one ngspice output: every capacitance in fF and resistance in ohm, all positive
proc passives::values {output} {
    variable sizes
    variable widths
    variable lengths
    set figures [sizing::figures $output]
    set values [dict create]
    foreach size $sizes {
        set name [passives::name c {*}$size]
        dict set values $name [sizing::positive $name [sizing::figure $figures $name]]
    }
    foreach w $widths {
        foreach l $lengths {
            set name [passives::name r $w $l]
            dict set values $name [sizing::positive $name [sizing::figure $figures $name]]
        }
    }
    return $values
}

# Refuse a fit that misses a measured value by more than the residual limit
proc passives::residuals {name measured fitted} {
    variable residual
    foreach value $measured fit $fitted {
        set distance [expr {abs($fit - $value) / abs(double($value))}]
        if {$distance > $residual} {
            return -code error [format "passives: %s fit misses %.6g by %.3g %%, more than %.3g %%" \
                $name $value [expr {100 * $distance}] [expr {100 * $residual}]]
        }
    }
}

# Capacitance per area and per perimeter: C / P is a line in A / P
proc passives::mim_fit {sizes caps} {
    set xs {}
    set ys {}
    foreach size $sizes cap $caps {
        lassign $size w l
        set perimeter [expr {2.0 * ($w + $l)}]
        lappend xs [expr {$w * $l / $perimeter}]
        lappend ys [expr {$cap / $perimeter}]
    }
    lassign [sizing::line_fit $xs $ys] area edge
    set fitted {}
    foreach size $sizes {
        lassign $size w l
        lappend fitted [expr {$area * $w * $l + $edge * 2.0 * ($w + $l)}]
    }
    passives::residuals MiM $caps $fitted
    return [list $area $edge]
}

# Sheet resistance on the drawn width and resistance of each end: R = Rs L / W + 2 Rend
proc passives::res_fit {w lengths resistances} {
    lassign [sizing::line_fit $lengths $resistances] slope intercept
    set fitted {}
    foreach l $lengths {
        lappend fitted [expr {$slope * $l + $intercept}]
    }
    passives::residuals "xhigh_po w $w" $resistances $fitted
    return [list [expr {$slope * $w}] [expr {$intercept / 2.0}]]
}

# Corner ratios against the reference values, with the RC span over every pair of devices
proc passives::ratios {values reference} {
    variable cap_reference
    variable res_reference
    set cap_name [passives::name c {*}$cap_reference]
    set res_name [passives::name r {*}$res_reference]
    set cap [expr {[dict get $values $cap_name] / double([dict get $reference $cap_name])}]
    set res [expr {[dict get $values $res_name] / double([dict get $reference $res_name])}]
    set products {}
    foreach {cap_name cap_value} [dict filter $values key c_*] {
        foreach {res_name res_value} [dict filter $values key r_*] {
            lappend products [expr {$cap_value * $res_value /
                double([dict get $reference $cap_name] * [dict get $reference $res_name])}]
        }
    }
    set least [lindex $products [sizing::extreme $products least]]
    set greatest [lindex $products [sizing::extreme $products greatest]]
    return [list $cap $res [expr {$cap * $res}] $least $greatest]
}

# Rows of one corner point; with no reference the point is its own
proc passives::rows {corner temp values {reference {}}} {
    variable sizes
    variable widths
    variable lengths
    if {$reference eq ""} {
        set reference $values
    }

    # MiM row
    set caps {}
    foreach size $sizes {
        lappend caps [dict get $values [passives::name c {*}$size]]
    }
    set mim [list $corner $temp {*}[passives::mim_fit $sizes $caps] {*}$caps]

    # Resistor rows, one per width
    set xhigh {}
    foreach w $widths {
        set resistances {}
        foreach l $lengths {
            lappend resistances [dict get $values [passives::name r $w $l]]
        }
        lappend xhigh [list $corner $temp $w {*}[passives::res_fit $w $lengths $resistances] {*}$resistances]
    }

    set corners [list $corner $temp {*}[passives::ratios $values $reference]]
    return [dict create mim $mim xhigh_po $xhigh corners $corners]
}

# Measure one corner point and return its rows and values
proc passives::point {corner temp {reference {}}} {
    set output [sizing::run [passives::folder $corner $temp] [passives::deck $corner $temp]]
    set values [passives::values $output]
    return [dict merge [passives::rows $corner $temp $values $reference] [dict create values $values]]
}

source [file join $passives::directory passives_tables.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    passives::main
}
