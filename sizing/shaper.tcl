# Shaper choices: MiM unit, Cf, feedback, pole-zero copies, CR-RC per PEAK code and the baseline holder

namespace eval sizing {
    # MiM unit side search, square units on the 0.05 um grid
    variable unit_sides_from 2.0
    variable unit_sides_to 10.0
    variable unit_step 0.05

    # Shaper resistor width: the narrowest tabled width, to keep the megaohm segments short
    variable resistor_width 0.35

    # PEAK codes as multiples of the half-microsecond segment
    variable codes {0 1 2 3}

    # Pole-zero copies tried, in steps of two
    variable copies_from 10
    variable copies_to 80

    # Holder time constant kept at twice its minimum over every code and point
    variable holder_factor 2
}

# MiM capacitance of one W x L unit from a per-area, per-perimeter fit
proc sizing::mim_unit {per_area per_perimeter w l} {
    return [expr {1e-15 * ($per_area * $w * $l + $per_perimeter * 2 * ($w + $l))}]
}

# MiM unit and Cf: the square unit whose extracted capacitance times the Cf units lies nearest the Cf target
proc sizing::choose_unit {designVar} {
    upvar 1 $designVar design
    variable data
    variable unit_sides_from
    variable unit_sides_to
    variable unit_step
    set targets [dict get $design targets]
    set extracted [sizing::read_table [file join $data mim_extracted.txt]]
    set schematic [sizing::read_table [file join $data mim.txt]]
    set units [expr {int([sizing::target $targets cf_units])}]
    set cf [expr {1e-15 * [sizing::target $targets cf]}]
    set area [sizing::value $extracted {} per_area]
    set perimeter [sizing::value $extracted {} per_perimeter]
    set sides {}
    set errors {}
    for {set side $unit_sides_from} {$side <= $unit_sides_to + 1e-9} {set side [expr {$side + $unit_step}]} {
        set side [format %.2f $side]
        lappend sides $side
        lappend errors [expr {abs($units * [sizing::mim_unit $area $perimeter $side $side] - $cf)}]
    }
    set side [lindex $sides [sizing::extreme $errors least]]

    # Unit capacitance at every point, extracted and on the schematic
    set unit [dict create side $side extracted [sizing::mim_unit $area $perimeter $side $side]]
    foreach point [sizing::points] {
        lassign $point corner temp
        set key [sizing::point_key $corner $temp]
        set value [sizing::mim_unit [sizing::value $schematic [list corner $corner temp $temp] per_area] \
            [sizing::value $schematic [list corner $corner temp $temp] per_perimeter] $side $side]
        dict set unit schematic $key $value
    }
    dict set unit ratio [expr {[dict get $unit extracted] / [dict get $unit schematic "tt 27"]}]
    dict set design unit $unit
    dict set design cf_units $units
    sizing::reason design [format "MiM unit: %s x %s um, %.2f fF extracted and %.2f fF on the schematic (x%.4f), so Cf takes %d of them (%.1f fF extracted) and Cinj one" \
        $side $side [expr {1e15 * [dict get $unit extracted]}] [expr {1e15 * [dict get $unit schematic "tt 27"]}] \
        [dict get $unit ratio] $units [expr {1e15 * $units * [dict get $unit extracted]}]]
}

# Capacitance of a group of units at one point, extracted or on the schematic
proc sizing::group {design units view corner temp} {
    set unit [dict get $design unit]
    set scale [expr {[dict get $unit schematic [sizing::point_key $corner $temp]] / [dict get $unit schematic "tt 27"]}]
    if {$view eq "extracted"} {
        return [expr {$units * [dict get $unit extracted] * $scale}]
    } elseif {$view eq "schematic"} {
        return [expr {$units * [dict get $unit schematic [sizing::point_key $corner $temp]]}]
    }
    return -code error "sizing: view '$view' is not extracted or schematic"
}

# Feedback PMOS and its replica from the feedback table
proc sizing::choose_feedback {designVar} {
    upvar 1 $designVar design
    variable data
    set targets [dict get $design targets]
    set table [sizing::read_table [file join $data feedback.txt]]
    set notes [join [dict get $table notes] \n]
    if {![regexp {W ([0-9.]+) um, L ([0-9.]+) um} $notes -> w l] ||
            ![regexp {Replica: ([0-9]+) copies} $notes -> copies]} {
        return -code error "sizing: [dict get $table path] names no device size or replica copies"
    }
    set resistance [expr {1e9 * [sizing::target $targets feedback_resistance]}]
    set measured [sizing::value $table {corner tt temp 27} r_replica]
    if {abs($measured - $resistance) > 0.01 * $resistance} {
        sizing::unmet feedback_resistance [format "the table's replica gives %.3g ohm at tt 27 C" $measured]
    }
    set ratios [dict create]
    foreach point [sizing::points] {
        lassign $point corner temp
        dict set ratios [sizing::point_key $corner $temp] [sizing::value $table [list corner $corner temp $temp] ratio_replica]
    }
    set values [dict values $ratios]
    set least [lindex [dict keys $ratios] [sizing::extreme $values least]]
    set greatest [lindex [dict keys $ratios] [sizing::extreme $values greatest]]
    dict set design feedback [dict create w $w l $l copies $copies resistance $resistance ratios $ratios \
        current [sizing::value $table {corner tt temp 27} current]]
    sizing::reason design [format "feedback: PMOS W %s um, L %s um, %.2f Gohm at tt 27 C, gate from a replica of %d copies fed %.1f pA, %.3f at %s to %.3f at %s, so Rf Cf is %.0f us" \
        $w $l [expr {1e-9 * $resistance}] $copies [expr {1e12 * [dict get $design feedback current]}] \
        [dict get $ratios $least] $least [dict get $ratios $greatest] $greatest \
        [expr {1e6 * $resistance * [dict get $design cf_units] * [dict get $design unit extracted]}]]
}

# Resistor of a shaper segment at one point, from the xhigh_po table at the chosen width
proc sizing::resistor_ratio {corner temp} {
    variable data
    variable resistor_width
    variable resistor_table
    if {![info exists resistor_table]} {
        set resistor_table [sizing::read_table [file join $data xhigh_po.txt]]
    }
    set length 20
    set values {}
    foreach key [list [list $corner $temp] {tt 27}] {
        lassign $key c t
        set sheet [sizing::value $resistor_table [list corner $c temp $t w $resistor_width] sheet]
        set end [sizing::value $resistor_table [list corner $c temp $t w $resistor_width] end]
        lappend values [expr {$sheet * $length / $resistor_width + 2 * $end}]
    }
    return [expr {[lindex $values 0] / [lindex $values 1]}]
}

# Length of an xhigh_po body of the chosen width for a resistance at tt 27 C
proc sizing::resistor_length {resistance} {
    variable data
    variable resistor_width
    set table [sizing::read_table [file join $data xhigh_po.txt]]
    set sheet [sizing::value $table [list corner tt temp 27 w $resistor_width] sheet]
    set end [sizing::value $table [list corner tt temp 27 w $resistor_width] end]
    return [expr {($resistance - 2 * $end) * $resistor_width / $sheet}]
}

# Peak of (exp(-t/a) - exp(-t/b)) / (a - b): its time and value
proc sizing::crrc_peak {a b} {
    sizing::positive "first time constant" $a
    sizing::positive "second time constant" $b
    if {abs($a - $b) <= 1e-9 * max($a, $b)} {
        return [list $a [expr {exp(-1.0) / $a}]]
    }
    set time [expr {$a * $b * log($a / $b) / ($a - $b)}]
    return [list $time [expr {(exp(-$time / $a) - exp(-$time / $b)) / ($a - $b)}]]
}

# Shaper elements for N pole-zero copies: CR, integrator and the segment values at tt 27 C
proc sizing::shaper_for {design copies} {
    variable charge
    set targets [dict get $design targets]
    set cf_units [dict get $design cf_units]
    set cd_units [expr {$copies * $cf_units}]
    set cd [sizing::group $design $cd_units extracted tt 27]

    # Gain of the integrator from the gain target, with the loop loss and the peak factor 1/e
    set cf [sizing::group $design $cf_units extracted tt 27]
    set ct [dict get $design pair terms ct]
    set loss [expr {1 / (1 + $ct / ([dict get $design a0 "tt 27"] * $cf))}]
    set wanted [expr {1e-6 * [sizing::target $targets gain_design] * exp(1.0) * $cf / ($charge * $loss)}]
    set cfb_units [expr {max(1, int(round($cd_units / $wanted)))}]
    set cfb [sizing::group $design $cfb_units extracted tt 27]

    # Segment of half a microsecond, centred in the window that the RC corners leave
    set ratios {}
    foreach point [sizing::points] {
        lassign $point corner temp
        set rc [expr {[sizing::resistor_ratio $corner $temp] *
            [sizing::group $design 1 extracted $corner $temp] / [sizing::group $design 1 extracted tt 27]}]
        lappend ratios $rc
    }
    set low [expr {[sizing::target $targets peaking_min] / [lindex $ratios [sizing::extreme $ratios least]]}]
    set high [expr {[sizing::target $targets peaking_max] / [lindex $ratios [sizing::extreme $ratios greatest]]}]
    if {$low >= $high} {
        sizing::unmet {peaking_min peaking_max} [format "the RC corners leave no window for the nominal: %.4f to %.4f us" $low $high]
    }
    set centre [expr {sqrt($low * $high)}]
    set segment [expr {0.5e-6 * $centre / [sizing::target $targets peaking]}]
    set rfb_segment [expr {$segment / $cfb}]
    set pz [expr {[dict get $design feedback resistance] / $copies}]

    # Input resistor set so that the peak, with the pole-zero resistor beside Cd, falls on the centre
    set ri_segment [expr {$segment / $cd}]
    for {set step 0} {$step < 40} {incr step} {
        set rho [expr {2 * $ri_segment / $pz}]
        set peak [lindex [sizing::crrc_peak [expr {2 * $ri_segment * $cd / (1 + $rho)}] [expr {2 * $rfb_segment * $cfb}]] 0]
        set ri_segment [expr {$ri_segment * 2 * $segment / $peak}]
    }
    return [dict create copies $copies cd_units $cd_units cfb_units $cfb_units wanted $wanted ri $ri_segment rfb $rfb_segment \
        pz $pz window [list $low $high] centre $centre rc_ratios $ratios]
}

# Time constants, peaking time and peak gain of one code at one point, extracted or on the schematic
proc sizing::shaper_at {design code view corner temp} {
    set shaper [dict get $design shaper]
    set segments [expr {$code + 1}]
    set resistance [sizing::resistor_ratio $corner $temp]
    set ri [expr {$segments * [dict get $shaper ri] * $resistance}]
    set rfb [expr {$segments * [dict get $shaper rfb] * $resistance}]
    set cd [sizing::group $design [dict get $shaper cd_units] $view $corner $temp]
    set cfb [sizing::group $design [dict get $shaper cfb_units] $view $corner $temp]
    set pz [expr {[dict get $design feedback resistance] * [dict get $design feedback ratios [sizing::point_key $corner $temp]] /
        [dict get $shaper copies]}]
    set rho [expr {$ri / $pz}]
    set first [expr {$ri * $cd / (1 + $rho)}]
    set second [expr {$rfb * $cfb}]
    lassign [sizing::crrc_peak $first $second] time value
    return [dict create ri $ri rfb $rfb cd $cd cfb $cfb first $first second $second peaking $time \
        peak [expr {$cd * $rfb / (1 + $rho) * $value}]]
}

# Conversion gain at OUT at one point: q / Cf, the loop loss and the shaper's peak
proc sizing::gain_at {design corner temp {cf_factor 1}} {
    variable charge
    set cf [expr {$cf_factor * [sizing::group $design [dict get $design cf_units] extracted $corner $temp]}]
    set ct [dict get $design enc_points [sizing::point_key $corner $temp] ct]
    set loss [expr {1 / (1 + $ct / ([dict get $design a0 [sizing::point_key $corner $temp]] * $cf))}]
    set shaper [sizing::shaper_at $design 1 extracted $corner $temp]
    return [expr {1e6 * $charge / $cf * $loss * [dict get $shaper peak]}]
}

# Baseline holder: OTA current for a time constant of twice the minimum at the slowest loop
proc sizing::choose_holder {designVar} {
    upvar 1 $designVar design
    variable codes
    variable holder_factor
    set targets [dict get $design targets]
    set capacitance [expr {1e-12 * [sizing::target $targets holder_capacitance]}]
    set degeneration [expr {1e6 * [sizing::target $targets holder_degeneration]}]
    set leakage [expr {1e-9 * [sizing::target $targets leakage]}]
    set sink [expr {[dict get $design shaper copies] * $leakage}]
    set minimum [expr {1e-6 * [sizing::target $targets holder_tau_min]}]

    # Weak-inversion slope factor from the pfet's highest gm/Id at tt 27 C
    set table [sizing::device_table pfet]
    set ratios {}
    foreach row [sizing::select $table {corner tt temp 27}] {
        lappend ratios [lindex $row [sizing::column $table gm_id]]
    }
    set slope [expr {1 / ([lindex $ratios [sizing::extreme $ratios greatest]] * [sizing::thermal_voltage 27])}]

    # Loop gain per unit of OTA current, the fastest over codes and points
    set speeds {}
    set keys {}
    foreach point [sizing::points] {
        lassign $point corner temp
        set thermal [sizing::thermal_voltage $temp]
        set ratio [dict get $design reference ratios [sizing::point_key $corner $temp]]
        set g2 [expr {1 / ($degeneration * [sizing::resistor_ratio $corner $temp] + $slope * $thermal / $sink)}]
        foreach code $codes {
            set rfb [dict get [sizing::shaper_at $design $code schematic $corner $temp] rfb]
            lappend speeds [expr {$ratio / (2 * $slope * $thermal) * $g2 * $rfb / $capacitance}]
            lappend keys "code $code at $corner $temp C"
        }
    }
    set fastest [sizing::extreme $speeds greatest]
    set current [expr {1 / ($holder_factor * $minimum * [lindex $speeds $fastest])}]
    set slowest [sizing::extreme $speeds least]
    dict set design holder [dict create capacitance $capacitance degeneration $degeneration current $current \
        slope $slope tau_least [expr {1 / ($current * [lindex $speeds $fastest])}] \
        tau_greatest [expr {1 / ($current * [lindex $speeds $slowest])}]]
    sizing::reason design [format "baseline holder: %.0f pF integrator fed by an OTA of %.2f nA tail at tt 27 C, sink on %.1f Mohm for %.0f nA, so its time constant is %.0f us at %s (the least) and %.0f us at %s" \
        [expr {1e12 * $capacitance}] [expr {1e9 * $current}] [expr {1e-6 * $degeneration}] [expr {1e9 * $sink}] \
        [expr {1e6 * [dict get $design holder tau_least]}] [lindex $keys $fastest] \
        [expr {1e6 * [dict get $design holder tau_greatest]}] [lindex $keys $slowest]]
}
