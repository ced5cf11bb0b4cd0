# Noise and ENC of a CR-RC channel

# Boltzmann constant and electron charge come with the fits
namespace eval sizing {
    variable euler [expr {exp(1.0)}]
    variable pi [expr {acos(-1.0)}]
}

# Thermal energy kT at a temperature in C
proc sizing::kt {temp} {
    variable boltzmann
    if {![string is double -strict $temp] || $temp < -273.15} {
        return -code error "sizing: temperature '$temp' is not a temperature in C"
    }
    return [expr {$boltzmann * ($temp + 273.15)}]
}

# Thermal voltage kT/q at a temperature in C
proc sizing::thermal_voltage {temp} {
    variable charge
    return [expr {[sizing::kt $temp] / $charge}]
}

# Complex numbers as {re im}
proc sizing::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc sizing::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        return -code error "sizing: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc sizing::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# CR-RC weighting jw tau / (1 + jw tau)^2, whose step response peaks at 1/e
proc sizing::crrc {frequency tau} {
    variable pi
    set x [expr {2 * $pi * $frequency * $tau}]
    return [sizing::cdiv [list 0 $x] [sizing::cmul [list 1 $x] [list 1 $x]]]
}

# Series white term in electrons: C^2 e^2 Sv / (8 tau)
proc sizing::enc_white {capacitance density tau} {
    variable charge
    variable euler
    foreach {name value} [list capacitance $capacitance density $density tau $tau] {
        sizing::positive $name $value
    }
    return [expr {$euler * $capacitance * sqrt($density / (8 * $tau)) / $charge}]
}

# Series 1/f term in electrons for Sv = k / f^slope
# The integral of f^-slope over the CR-RC weighting is (2 pi tau)^(slope - 1) pi (1 - slope) / (4 cos(pi slope / 2))
proc sizing::enc_flicker {capacitance coefficient slope tau} {
    variable charge
    variable euler
    variable pi
    foreach {name value} [list capacitance $capacitance coefficient $coefficient slope $slope tau $tau] {
        sizing::positive $name $value
    }
    if {$slope >= 2} {
        return -code error "sizing: 1/f slope $slope is not below 2"
    }
    if {abs($slope - 1) < 1e-9} {
        set integral 0.5
    } else {
        set integral [expr {$pi * (1 - $slope) / (4 * cos($pi * $slope / 2))}]
    }
    set weight [expr {pow(2 * $pi * $tau, $slope - 1) * $integral}]
    return [expr {$euler * $capacitance * sqrt($coefficient * $weight) / $charge}]
}

# Parallel white term in electrons: e^2 Si tau / 8
proc sizing::enc_parallel {density tau} {
    variable charge
    variable euler
    sizing::positive density $density
    sizing::positive tau $tau
    return [expr {$euler * sqrt($density * $tau / 8) / $charge}]
}

# Any charge density S(f) in C^2/Hz, integrated over the CR-RC weighting on a log grid
# The command is called with a frequency appended and returns the density there
proc sizing::enc_numeric {command tau {low 1e-2} {high 1e10} {steps_per_decade 200}} {
    variable charge
    variable euler
    sizing::positive tau $tau
    set steps [expr {int(ceil(log10($high / $low) * $steps_per_decade))}]
    set ratio [expr {pow($high / $low, 1.0 / $steps)}]
    set total 0.0
    set previous ""
    for {set step 0} {$step <= $steps} {incr step} {
        set frequency [expr {$low * pow($ratio, $step)}]
        set density [{*}$command $frequency]
        if {![string is double -strict $density] || $density < 0} {
            return -code error "sizing: charge density '$density' at $frequency Hz is not a number of 0 or more"
        }
        set value [expr {$density * [sizing::cabs [sizing::crrc $frequency $tau]] ** 2 * $frequency}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($value + $previous) * log($ratio)}]
        }
        set previous $value
    }
    return [expr {$euler * sqrt($total) / $charge}]
}

# Sum of terms in quadrature
proc sizing::quadrature {values} {
    sizing::numbers term $values
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

# Impedance of a resistor with a capacitance across it
proc sizing::shunted {frequency r bypass} {
    variable pi
    return [sizing::cdiv [list $r 0] [list 1 [expr {2 * $pi * $frequency * $r * $bypass}]]]
}

# Two RC sections: transfer from the source, and from a noise source in series with the second element
# Each series element is a resistor with an optional capacitance across it
proc sizing::ladder {frequency r1 c1 r2 c2 {b1 0} {b2 0}} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set z1 [sizing::shunted $frequency $r1 $b1]
    set z2 [sizing::shunted $frequency $r2 $b2]
    set first [sizing::cadd {1 0} [sizing::cmul $z1 [list 0 [expr {$w * $c1}]]]]
    set second [sizing::cadd {1 0} [sizing::cmul $z2 [list 0 [expr {$w * $c2}]]]]
    set denominator [sizing::cadd [sizing::cmul $first $second] [sizing::cmul $z1 [list 0 [expr {$w * $c2}]]]]
    return [list [sizing::cdiv {1 0} $denominator] [sizing::cdiv $first $denominator]]
}

# Attenuation in dB of two RC sections at one frequency
proc sizing::ladder_db {frequency r1 c1 r2 c2 {b1 0} {b2 0}} {
    set transfer [lindex [sizing::ladder $frequency $r1 $c1 $r2 $c2 $b1 $b2] 0]
    return [expr {-20 * log10([sizing::cabs $transfer])}]
}
