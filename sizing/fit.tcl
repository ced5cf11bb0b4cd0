# Fits of characterisation data

namespace eval sizing {
    # Boltzmann constant and electron charge
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Refuse a list that holds anything but finite numbers
proc sizing::numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        return -code error "sizing: $name has [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            return -code error "sizing: $name holds '$value', not a number"
        }
    }
}

# Refuse a value that is not a positive number
proc sizing::positive {name value} {
    if {![string is double -strict $value] || !($value > 0)} {
        return -code error "sizing: $name is $value, not positive"
    }
    return $value
}

# Weighted least-squares line; returns slope and intercept
proc sizing::line_fit {xs ys {weights {}}} {
    sizing::numbers x $xs 2
    sizing::numbers y $ys 2
    if {[llength $xs] != [llength $ys]} {
        return -code error "sizing: [llength $xs] x values but [llength $ys] y values"
    }
    if {$weights eq ""} {
        set weights [lrepeat [llength $xs] 1.0]
    }
    sizing::numbers weight $weights [llength $xs]
    set sw 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys w $weights {
        set sw [expr {$sw + $w}]
        set sx [expr {$sx + $w * $x}]
        set sy [expr {$sy + $w * $y}]
        set sxx [expr {$sxx + $w * $x * $x}]
        set sxy [expr {$sxy + $w * $x * $y}]
    }
    set det [expr {$sw * $sxx - $sx * $sx}]
    if {abs($det) <= 1e-12 * max(abs($sw * $sxx), 1e-300)} {
        return -code error "sizing: the x values do not spread, so no line fits"
    }
    set slope [expr {($sw * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $sw}]
    return [list $slope $intercept]
}

# Power law s = k / f^slope on a log-log line; returns slope and k at 1 Hz
proc sizing::power_fit {frequencies densities} {
    sizing::numbers frequency $frequencies 3
    sizing::numbers density $densities 3
    set xs {}
    set ys {}
    foreach f $frequencies s $densities {
        if {$f <= 0 || $s <= 0} {
            return -code error "sizing: power law needs positive values, got $s at $f Hz"
        }
        lappend xs [expr {log10($f)}]
        lappend ys [expr {log10($s)}]
    }
    lassign [sizing::line_fit $xs $ys] slope intercept
    return [list [expr {-$slope}] [expr {pow(10.0, $intercept)}]]
}

# Sample standard deviation and its uncertainty sigma / sqrt(2 (N - 1))
proc sizing::sigma {values} {
    sizing::numbers sample $values 2
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $sigma [expr {$sigma / sqrt(2.0 * ($count - 1))}] $mean]
}

# Pelgrom constant: sigma = A / sqrt(area); returns A, its uncertainty and chi-square
# Each sigma carries sigma / sqrt(2 (N - 1)) from its sample count. Weighting by the model's
# sigma rather than the measured one makes A the mean of sigma sqrt(area) weighted by N - 1.
proc sizing::pelgrom {areas sigmas counts {least_areas 5} {least_count 30}} {
    sizing::numbers area $areas 1
    sizing::numbers sigma $sigmas 1
    sizing::numbers count $counts 1
    if {[llength $sigmas] != [llength $areas] || [llength $counts] != [llength $areas]} {
        return -code error "sizing: [llength $areas] areas, [llength $sigmas] sigmas and [llength $counts] counts"
    }
    set distinct [llength [lsort -unique -real $areas]]
    if {$distinct < $least_areas} {
        return -code error "sizing: $distinct distinct gate areas, at least $least_areas needed"
    }
    set weights 0.0
    set sum 0.0
    foreach area $areas sigma $sigmas count $counts {
        if {$area <= 0 || $sigma < 0} {
            return -code error "sizing: area $area and sigma $sigma cannot fit"
        }
        if {$count != int($count) || $count < $least_count} {
            return -code error "sizing: $count samples at area $area, at least $least_count needed"
        }
        set weight [expr {2.0 * ($count - 1)}]
        set weights [expr {$weights + $weight}]
        set sum [expr {$sum + $weight * $sigma * sqrt($area)}]
    }
    set constant [expr {$sum / $weights}]
    set uncertainty [expr {$constant / sqrt($weights)}]
    set chi 0.0
    foreach area $areas sigma $sigmas count $counts {
        set model [expr {$constant / sqrt($area)}]
        set chi [expr {$chi + 2.0 * ($count - 1) * (($sigma - $model) / $model) ** 2}]
    }
    return [list $constant $uncertainty $chi]
}
