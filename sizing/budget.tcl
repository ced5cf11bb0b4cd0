# Budgets: filters, ENC terms, PSRR shares, currents and baseline sigma

namespace eval sizing {
    # Filter capacitor units per section tried
    variable filter_units_to 400

    # Gate areas tried for the holder and buffer input devices, um2
    variable offset_areas {5 10 20 40 80 160 320}

    # Log grid of the numeric ENC integrals
    variable steps_per_decade 20

    # Largest step of the integrator gain from its wanted value
    variable gain_step 0.05

    # Filter sections by their replica current, as the filter table's section column
    variable filter_currents {1 0.1}
}

# Resistance of the replica-biased feedback PMOS at one point
proc sizing::feedback_at {design corner temp} {
    return [expr {[dict get $design feedback resistance] * [dict get $design feedback ratios [sizing::point_key $corner $temp]]}]
}

# Filter section at a level and one point: noise resistance, AC resistance and bypass capacitance
# Section 1 runs at the feedback replica's current per device, section 2 at a tenth of it
proc sizing::filter_section {level section corner temp} {
    variable data
    variable filter_table
    if {![info exists filter_table]} {
        set filter_table [sizing::read_table [file join $data filter.txt]]
    }
    set conditions [list corner $corner temp $temp level $level section $section]
    return [dict create noise [sizing::value $filter_table $conditions r_section] \
        r [sizing::value $filter_table $conditions r_ac] bypass [sizing::value $filter_table $conditions c_bypass]]
}

# Both sections of a filter at one point
proc sizing::filter_sections {design name corner temp} {
    variable filter_currents
    set level [sizing::filter_level $design $name]
    return [lmap section $filter_currents {sizing::filter_section $level $section $corner $temp}]
}

# Level of a filter's sections
proc sizing::filter_level {design name} {
    set targets [dict get $design targets]
    switch $name {
        well {return [sizing::target $targets supply]}
        vref {return [sizing::target $targets input_level]}
    }
    return -code error "sizing: filter '$name' is not well or vref"
}

# Attenuation of a filter of two equal sections at one point, schematic capacitance
proc sizing::filter_db {design name units corner temp} {
    set frequency [expr {1e3 * [sizing::target [dict get $design targets] psrr_frequency]}]
    lassign [sizing::filter_sections $design $name $corner $temp] first second
    set c [sizing::group $design $units schematic $corner $temp]
    return [sizing::ladder_db $frequency [dict get $first r] $c [dict get $second r] $c \
        [dict get $first bypass] [dict get $second bypass]]
}

# Least attenuation of a filter over the points, and its point
proc sizing::filter_worst {design name units} {
    set values {}
    foreach point [sizing::points] {
        lappend values [sizing::filter_db $design $name $units {*}$point]
    }
    set worst [sizing::extreme $values least]
    return [list [lindex $values $worst] [lindex [sizing::points] $worst]]
}

# Least units per section for which every point reaches the attenuation
proc sizing::filter_units {design name required} {
    variable filter_units_to
    for {set units 1} {$units <= $filter_units_to} {incr units} {
        lassign [sizing::filter_worst $design $name $units] db point
        if {$db >= $required} {
            return [list $units $db $point]
        }
    }
    sizing::unmet filter_min [format "no filter of up to %d units a section reaches %.1f dB" $filter_units_to $required]
}

# VWELL and VREF filters, two sections each
proc sizing::choose_filters {designVar} {
    upvar 1 $designVar design
    variable filter_units_to
    set targets [dict get $design targets]
    set floor [expr {[sizing::target $targets filter_min] + [sizing::target $targets filter_margin]}]
    set cf [expr {1e-15 * [sizing::target $targets cf]}]
    set ct [dict get $design pair terms ct]
    set divider [expr {[sizing::target $targets input_level] / [sizing::target $targets supply]}]

    # Well: its share of the CSA output, through the well coupling
    set well_needed [expr {20 * log10([sizing::target $targets well_coupling] / (1e-3 * [sizing::target $targets share_well]))}]
    lassign [sizing::filter_units $design well [expr {max($floor, $well_needed + [sizing::target $targets filter_margin])}]] \
        well_units well_db well_point

    # VREF: its share of the CSA output, through the divider and the noise gain 1 + Ct/Cf
    set vref_needed [expr {20 * log10($divider * (1 + $ct / $cf) / (1e-3 * [sizing::target $targets share_vref]))}]
    lassign [sizing::filter_units $design vref [expr {max($floor, $vref_needed + [sizing::target $targets filter_margin])}]] \
        vref_units vref_db vref_point

    # Widen the VREF sections until the noise of the last resistor meets its ENC share
    dict set design filters [dict create vref_units $vref_units divider $divider]
    set tau [expr {1e-6 * [sizing::target $targets peaking]}]
    set share [sizing::target $targets enc_vref]
    while {[set vref_enc [sizing::vref_enc $design tt 27 $ct $tau]] > $share} {
        if {[incr vref_units] > $filter_units_to} {
            sizing::unmet enc_vref [format "%.1f e- from the VREF filter with %d units a section" $vref_enc $filter_units_to]
        }
        dict set design filters vref_units $vref_units
    }
    lassign [sizing::filter_worst $design vref $vref_units] vref_db vref_point

    dict set design filters [dict create well_units $well_units vref_units $vref_units divider $divider]
    sizing::reason design [format "VREF filter noise: %.1f e- at tt 27 C against a share of %s e-" $vref_enc $share]
    foreach name {well vref} {
        set units [set ${name}_units]
        sizing::reason design [format "%s filter: two sections of the feedback PMOS, each gate from one replica on its input, the second at a tenth of the current, and %d units (%.2f pF), %.1f dB at %s (the worst point), against %.1f dB needed and %.0f dB with margin; %.1f dB at tt 27 C" \
            [string toupper [string map {well vwell} $name]] $units [expr {1e12 * [sizing::group $design $units schematic tt 27]}] \
            [set ${name}_db] [join [set ${name}_point] " "] [set ${name}_needed] $floor [sizing::filter_db $design $name $units tt 27]]
    }
}

# Noise density at VREF: divider, first and second section, at one frequency
proc sizing::vref_density {design corner temp frequency} {
    set targets [dict get $design targets]
    set kt [sizing::kt $temp]
    set sections [sizing::filter_sections $design vref $corner $temp]
    set c [sizing::group $design [dict get $design filters vref_units] schematic $corner $temp]
    set total [expr {1e6 * [sizing::target $targets divider_resistance] * [sizing::resistor_ratio $corner $temp]}]
    set divider [dict get $design filters divider]
    set thevenin [expr {$total * $divider * (1 - $divider)}]
    lassign $sections one two
    lassign [sizing::ladder $frequency [dict get $one r] $c [dict get $two r] $c [dict get $one bypass] [dict get $two bypass]] \
        first second

    # Each section's channel noise 4kT/R across its element, as a series source of 4kT/R |Z|^2
    set elements {}
    foreach section $sections {
        lappend elements [expr {4 * $kt / [dict get $section noise] *
            [sizing::cabs [sizing::shunted $frequency [dict get $section r] [dict get $section bypass]]] ** 2}]
    }
    lassign $elements element_one element_two
    return [expr {(4 * $kt * $thevenin + $element_one) * [sizing::cabs $first] ** 2 + $element_two * [sizing::cabs $second] ** 2}]
}

# ENC of the VREF filter at one point, for a peaking time
proc sizing::vref_enc {design corner temp ct tau} {
    variable steps_per_decade
    return [sizing::enc_numeric [list apply {{design corner temp ct frequency} {
        expr {$ct * $ct * [sizing::vref_density $design $corner $temp $frequency]}
    }} $design $corner $temp $ct] $tau 1e-2 1e10 $steps_per_decade]
}

# Shaper amplifier: input pair at L 1 and 0.1 uA/um, loads as the CSA's
proc sizing::shaper_amplifier {design corner temp} {
    variable shaper_length
    variable shaper_density
    set targets [dict get $design targets]
    set nominal [expr {0.5e-6 * [sizing::target $targets shaper_current]}]
    set id [expr {$nominal * [dict get $design reference ratios [sizing::point_key $corner $temp]]}]
    set loads [dict get $design loads]
    set load_density [expr {[dict get $design pair_current] / [dict get $loads w]}]
    set noise [sizing::amplifier_noise $corner $temp $shaper_length [expr {ceil($nominal / $shaper_density)}] \
        [dict get $loads l] [expr {ceil($nominal / $load_density)}] \
        [expr {[sizing::target $targets load_drop] / $nominal * [sizing::resistor_ratio $corner $temp]}] $id]

    # Its output noise rolls off above the unity-gain frequency
    dict set noise bandwidth [expr {1e6 * [sizing::target $targets shaper_bandwidth]}]
    return $noise
}

# Density of an amplifier's input noise at one frequency
proc sizing::amplifier_density {noise frequency} {
    set total [expr {[dict get $noise white] + [dict get $noise load_white]}]
    foreach term [concat [dict get $noise flicker] [dict get $noise load_flicker]] {
        lassign $term coefficient slope
        set total [expr {$total + $coefficient / pow($frequency, $slope)}]
    }
    return $total
}

# Charge density of the integrator's resistor and amplifier, referred to the CSA input through Cf
proc sizing::shaper_density {element cf ri cd rfb cfb kt amplifier frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set input [list $ri [expr {-1 / ($w * $cd)}]]
    set feedback [sizing::cdiv [list $rfb 0] [list 1 [expr {$w * $rfb * $cfb}]]]
    if {$element eq "resistor"} {
        return [expr {$cf * $cf * 4 * $kt / $rfb * [sizing::cabs $input] ** 2}]
    }
    set gain [sizing::cadd {1 0} [sizing::cdiv $input $feedback]]
    set rolloff [expr {1 / (1 + ($frequency / [dict get $amplifier bandwidth]) ** 2)}]
    return [expr {$cf * $cf * [sizing::amplifier_density $amplifier $frequency] * [sizing::cabs $gain] ** 2 * $rolloff}]
}

# Every ENC term at one point, in electrons, with a leakage current out of IN
proc sizing::enc_terms {design corner temp {leakage 0}} {
    variable steps_per_decade
    variable charge
    set key [sizing::point_key $corner $temp]
    set targets [dict get $design targets]
    set kt [sizing::kt $temp]
    set ratio [dict get $design reference ratios $key]
    set pair [dict get $design pair]
    set loads [dict get $design loads]
    set shaper [dict get $design shaper]
    set id [expr {[dict get $design pair_current] * $ratio}]
    set res [sizing::resistor_ratio $corner $temp]

    # Pair and loads
    set noise [sizing::amplifier_noise $corner $temp [dict get $pair l] [dict get $pair w] \
        [dict get $loads l] [dict get $loads w] [expr {[dict get $loads resistance] * $res}] $id]
    set ct [sizing::input_capacitance $design [dict get $noise pair cgg]]
    set elements [sizing::shaper_at $design 1 extracted $corner $temp]
    set tau [dict get $elements peaking]
    set terms [dict create]
    dict set terms pair_white [sizing::enc_white $ct [dict get $noise white] $tau]
    dict set terms pair_flicker [sizing::enc_flicker $ct {*}[lindex [dict get $noise flicker] 0] $tau]
    dict set terms load_white [sizing::enc_white $ct [dict get $noise load_white] $tau]
    dict set terms load_flicker [sizing::enc_flicker $ct {*}[lindex [dict get $noise load_flicker] 0] $tau]

    # Feedback, pole-zero copies and leakage
    set rf [sizing::feedback_at $design $corner $temp]
    set cf [sizing::group $design [dict get $design cf_units] extracted $corner $temp]
    set cd [dict get $elements cd]
    set copies [dict get $shaper copies]
    set shot [expr {2 * $charge * $leakage}]
    dict set terms feedback [sizing::enc_parallel [expr {4 * $kt / $rf + $shot}] $tau]
    dict set terms copies [sizing::enc_parallel [expr {$copies * (4 * $kt / $rf + $shot) * ($cf / $cd) ** 2}] $tau]
    if {$leakage > 0} {
        dict set terms strip [sizing::enc_parallel $shot $tau]
        set holder [dict get $design holder]
        set sink [expr {$copies * $leakage}]
        set gm [expr {$sink / ([dict get $holder slope] * [sizing::thermal_voltage $temp])}]
        set rh [expr {[dict get $holder degeneration] * $res}]
        set density [expr {(2 * $charge * $sink + 4 * $kt / $rh * ($gm * $rh) ** 2) / (1 + $gm * $rh) ** 2}]
        dict set terms holder [sizing::enc_parallel [expr {$density * ($cf / $cd) ** 2}] $tau]
    }

    # Shaper: CR resistor, integrator resistor and amplifier
    set ri [dict get $elements ri]
    set rfb [dict get $elements rfb]
    set cfb [dict get $elements cfb]
    dict set terms cr_resistor [sizing::enc_white $cf [expr {4 * $kt * $ri}] $tau]
    dict set terms integrator_resistor [sizing::enc_numeric \
        [list sizing::shaper_density resistor $cf $ri $cd $rfb $cfb $kt {}] $tau 1e-2 1e10 $steps_per_decade]
    set amplifier [sizing::shaper_amplifier $design $corner $temp]
    dict set terms shaper_amplifier [sizing::enc_numeric \
        [list sizing::shaper_density amplifier $cf $ri $cd $rfb $cfb $kt $amplifier] $tau 1e-2 1e10 $steps_per_decade]

    # VREF filter, as series noise on the other gate
    dict set terms vref [sizing::vref_enc $design $corner $temp $ct $tau]

    dict set terms total [sizing::quadrature [dict values $terms]]
    return [dict create terms $terms ct $ct tau $tau id $id]
}

# Pole-zero copies: the fewest for which ENC at tt 27 C meets its design target
proc sizing::choose_copies {designVar} {
    upvar 1 $designVar design
    variable copies_from
    variable copies_to
    variable gain_step
    set target [sizing::target [dict get $design targets] enc_design]
    set tried {}
    for {set copies $copies_from} {$copies <= $copies_to} {incr copies 2} {
        set shaper [sizing::shaper_for $design $copies]

        # Skip counts whose Cd to Cfb ratio misses the wanted integrator gain
        set ratio [expr {double([dict get $shaper cd_units]) / [dict get $shaper cfb_units]}]
        if {abs($ratio / [dict get $shaper wanted] - 1) > $gain_step} {
            continue
        }
        dict set design shaper $shaper
        set enc [dict get [sizing::enc_terms $design tt 27] terms total]
        lappend tried $copies $enc
        if {$enc <= $target} {
            set shaper [dict get $design shaper]
            sizing::reason design [format "pole-zero: %d copies of the feedback PMOS beside Cd of %d units (%.2f pF extracted), the fewest for %.1f e- at tt 27 C against %s e- whose Cd over Cfb (of %d units) lies within %.0f %% of the wanted integrator gain %.2f" \
                $copies [dict get $shaper cd_units] [expr {1e12 * [sizing::group $design [dict get $shaper cd_units] extracted tt 27]}] $enc $target \
                [dict get $shaper cfb_units] [expr {100 * $gain_step}] [dict get $shaper wanted]]
            return
        }
    }
    if {[llength $tried] == 0} {
        sizing::unmet enc_design [format "no count of %d to %d pole-zero copies gives the integrator gain within %.0f %%" \
            $copies_from $copies_to [expr {100 * $gain_step}]]
    }
    sizing::unmet enc_design [format "%.1f e- at tt 27 C with %d pole-zero copies, the most tried" {*}[lreverse [lrange $tried end-1 end]]]
}

# Figures at every point: ENC, gain, peaking of every code, currents
proc sizing::evaluate_points {designVar} {
    upvar 1 $designVar design
    variable codes
    set targets [dict get $design targets]
    set leakage [expr {1e-9 * [sizing::target $targets leakage]}]
    foreach point [sizing::points] {
        lassign $point corner temp
        set key [sizing::point_key $corner $temp]
        dict set design enc_points $key [sizing::enc_terms $design $corner $temp]
        dict set design leak_points $key [sizing::enc_terms $design $corner $temp $leakage]
    }
    foreach point [sizing::points] {
        lassign $point corner temp
        set key [sizing::point_key $corner $temp]
        dict set design gain_points $key [sizing::gain_at $design $corner $temp]
        dict set design double_cf_points $key [sizing::gain_at $design $corner $temp 2]
        foreach code $codes {
            foreach view {extracted schematic} {
                dict set design peaking_points $key $code $view [dict get [sizing::shaper_at $design $code $view $corner $temp] peaking]
            }
        }
        dict set design current_points $key [sizing::currents_at $design $corner $temp]
    }
}

# Branch currents at one point: the reference's own from its table, bias branches by its ratio
proc sizing::currents_at {design corner temp} {
    set key [sizing::point_key $corner $temp]
    set ratio [dict get $design reference ratios $key]
    set currents [dict create]
    dict for {name value} [dict get $design branches] {
        switch $name {
            reference {set value [dict get $design reference iavdd $key]}
            load {}
            divider {set value [expr {$value / [sizing::resistor_ratio $corner $temp]}]}
            default {set value [expr {$value * $ratio}]}
        }
        dict set currents $name $value
    }
    set total 0.0
    foreach value [dict values $currents] {
        set total [expr {$total + $value}]
    }
    dict set currents total $total
    return $currents
}

# Worst value of one figure over the points: its key and value
proc sizing::worst {values mode} {
    set index [sizing::extreme [dict values $values] $mode]
    return [list [lindex [dict keys $values] $index] [lindex [dict values $values] $index]]
}

# Limits of the specification over the points; a miss stops the sizing
proc sizing::check_points {designVar} {
    upvar 1 $designVar design
    variable codes
    set targets [dict get $design targets]

    # ENC
    set encs [dict create]
    dict for {key value} [dict get $design enc_points] {
        dict set encs $key [dict get $value terms total]
    }
    lassign [sizing::worst $encs greatest] key value
    if {$value > [sizing::target $targets enc_max]} {
        sizing::unmet enc_max [format "%.1f e- at %s" $value $key]
    }
    sizing::reason design [format "ENC: %.1f e- at tt 27 C, %.1f e- at %s (the greatest), limit %s e-" \
        [dict get $encs "tt 27"] $value $key [sizing::target $targets enc_max]]

    # Gain, and the doubled Cf that must fall below the limit everywhere
    lassign [sizing::worst [dict get $design gain_points] least] key value
    if {$value < [sizing::target $targets gain_min]} {
        sizing::unmet gain_min [format "%.2f uV/e- at %s" $value $key]
    }
    lassign [sizing::worst [dict get $design double_cf_points] greatest] double_key double
    if {$double >= [sizing::target $targets gain_min]} {
        sizing::unmet gain_min [format "with Cf doubled the gain is still %.2f uV/e- at %s" $double $double_key]
    }
    sizing::reason design [format "gain: %.2f uV/e- at tt 27 C, %.2f at %s (the least), and %.2f at %s with Cf doubled (the greatest), limit %s" \
        [dict get $design gain_points "tt 27"] $value $key $double $double_key [sizing::target $targets gain_min]]

    # Peaking of every code on the extracted netlist
    foreach code $codes {
        set nominal [expr {0.5e-6 * ($code + 1)}]
        set values [dict create]
        foreach point [sizing::points] {
            set key [sizing::point_key {*}$point]
            dict set values $key [expr {[dict get $design peaking_points $key $code extracted] / $nominal}]
        }
        lassign [sizing::worst $values least] low_key low
        lassign [sizing::worst $values greatest] high_key high
        if {$low < [sizing::target $targets peaking_min] / [sizing::target $targets peaking]} {
            sizing::unmet peaking_min [format "code %d at %.3f of nominal at %s" $code $low $low_key]
        }
        if {$high > [sizing::target $targets peaking_max] / [sizing::target $targets peaking]} {
            sizing::unmet peaking_max [format "code %d at %.3f of nominal at %s" $code $high $high_key]
        }
        sizing::reason design [format "PEAK %d%d: %.3f us extracted and %.3f us on the schematic at tt 27 C; extracted %.3f of nominal at %s to %.3f at %s" \
            [expr {$code / 2}] [expr {$code % 2}] [expr {1e6 * [dict get $design peaking_points "tt 27" $code extracted]}] \
            [expr {1e6 * [dict get $design peaking_points "tt 27" $code schematic]}] $low $low_key $high $high_key]
    }

    # AVDD current
    set totals [dict create]
    dict for {key value} [dict get $design current_points] {
        dict set totals $key [dict get $value total]
    }
    lassign [sizing::worst $totals greatest] key value
    if {1e6 * $value > [sizing::target $targets avdd_current_max]} {
        sizing::unmet avdd_current_max [format "%.1f uA at %s" [expr {1e6 * $value}] $key]
    }
    sizing::reason design [format "AVDD current: %.1f uA at tt 27 C, %.1f uA at %s (the greatest), limit %s uA" \
        [expr {1e6 * [dict get $totals "tt 27"]}] [expr {1e6 * $value}] $key [sizing::target $targets avdd_current_max]]
}

# PSRR shares at OUT at one point, magnitudes in V/V, and their sum
proc sizing::psrr_at {design corner temp} {
    variable pi
    set targets [dict get $design targets]
    set frequency [expr {1e3 * [sizing::target $targets psrr_frequency]}]
    set w [expr {2 * $pi * $frequency}]
    set elements [sizing::shaper_at $design 1 extracted $corner $temp]
    set cf [sizing::group $design [dict get $design cf_units] extracted $corner $temp]
    set ct [dict get $design enc_points [sizing::point_key $corner $temp] ct]

    # Shaper transfer from the CSA output and its noise gain
    set input [list [dict get $elements ri] [expr {-1 / ($w * [dict get $elements cd])}]]
    set feedback [sizing::cdiv [list [dict get $elements rfb] 0] [list 1 [expr {$w * [dict get $elements rfb] * [dict get $elements cfb]}]]]
    set transfer [sizing::cabs [sizing::cdiv $feedback $input]]
    set noise_gain [sizing::cabs [sizing::cadd {1 0} [sizing::cdiv $feedback $input]]]

    # CSA output: well, VREF, AVDD to IN and the tail
    set well [expr {[sizing::target $targets well_coupling] * pow(10, -[sizing::filter_db $design well [dict get $design filters well_units] $corner $temp] / 20)}]
    set vref [expr {[dict get $design filters divider] * (1 + $ct / $cf) * pow(10, -[sizing::filter_db $design vref [dict get $design filters vref_units] $corner $temp] / 20)}]
    set allowed [dict get $design avdd_in]
    set input_c [expr {$allowed / $cf}]
    set tail [expr {1e-3 * [sizing::target $targets share_tail]}]
    set csa [expr {$well + $vref + $input_c + $tail}]

    # CR node: current through the AVDD capacitance, the part that takes Ri, into the integrator
    set cd_impedance [list 0 [expr {-1 / ($w * [dict get $elements cd])}]]
    set split [sizing::cabs [sizing::cdiv $cd_impedance [sizing::cadd [list [dict get $elements ri] 0] $cd_impedance]]]
    set node [expr {$w * 1e-15 * [sizing::target $targets share_cr] * $split * [sizing::cabs $feedback]}]

    set shares [dict create csa [expr {$csa * $transfer}] shaper [expr {1e-3 * [sizing::target $targets share_shaper] * $noise_gain}] \
        cr_node $node buffer [expr {1e-3 * [sizing::target $targets share_buffer]}]]
    set total 0.0
    foreach value [dict values $shares] {
        set total [expr {$total + $value}]
    }
    return [dict create shares $shares csa_parts [dict create well $well vref $vref avdd_in $input_c tail $tail] \
        transfer $transfer noise_gain $noise_gain total $total psrr_db [expr {-20 * log10($total)}]]
}

# PSRR: the AVDD to IN allowance and the shares, summed in magnitude
proc sizing::choose_psrr {designVar} {
    upvar 1 $designVar design
    set targets [dict get $design targets]
    set cf [expr {1e-15 * [sizing::target $targets cf]}]
    set allowed [expr {1e-3 * ([sizing::target $targets share_csa] - [sizing::target $targets share_well] -
        [sizing::target $targets share_tail] - [sizing::target $targets share_vref]) * $cf}]
    if {$allowed <= 0} {
        sizing::unmet psrr_design "the CSA's share leaves no capacitance from AVDD to IN"
    }
    dict set design avdd_in $allowed
    set values [dict create]
    foreach point [sizing::points] {
        set key [sizing::point_key {*}$point]
        dict set design psrr_points $key [sizing::psrr_at $design {*}$point]
        dict set values $key [dict get $design psrr_points $key psrr_db]
    }
    lassign [sizing::worst $values least] key value
    set nominal [dict get $values "tt 27"]
    if {$nominal < [sizing::target $targets psrr_design]} {
        sizing::unmet psrr_design [format "%.1f dB at tt 27 C" $nominal]
    }
    if {$value < [sizing::target $targets psrr_min]} {
        sizing::unmet psrr_min [format "%.1f dB at %s" $value $key]
    }
    set shares [dict get $design psrr_points "tt 27" shares]
    sizing::reason design [format "PSRR: AVDD to IN at most %.3f fF; at OUT at tt 27 C the CSA gives %.2f, the shaper %.2f, the CR node %.2f and the buffer %.2f mV/V, %.1f dB in sum, and %.1f dB at %s (the least)" \
        [expr {1e15 * $allowed}] [expr {1e3 * [dict get $shares csa]}] [expr {1e3 * [dict get $shares shaper]}] \
        [expr {1e3 * [dict get $shares cr_node]}] [expr {1e3 * [dict get $shares buffer]}] $nominal $value $key]
}

# Baseline sigma: holder and buffer input pairs with their loads, at the least area that meets the design
proc sizing::choose_offset {designVar} {
    upvar 1 $designVar design
    variable data
    variable offset_areas
    set targets [dict get $design targets]
    set table [sizing::read_table [file join $data pelgrom.txt]]
    set pfet [sizing::value $table {device pfet} a_vt_pair]
    set nfet [sizing::value $table {device nfet} a_vt_pair]
    foreach area $offset_areas {
        set stage [expr {sqrt($pfet ** 2 + $nfet ** 2) / sqrt($area)}]
        set sigma [expr {sqrt(2) * $stage}]
        if {$sigma <= [sizing::target $targets baseline_sigma_design]} {
            if {$sigma > [sizing::target $targets baseline_sigma_max]} {
                sizing::unmet baseline_sigma_max [format "%.2f mV with %s um2 a device" $sigma $area]
            }
            dict set design offset [dict create area $area stage $stage sigma $sigma]
            sizing::reason design [format "baseline sigma: %.2f mV from the holder's and the buffer's pairs of %s um2 a device with loads of the same area (%.2f mV each, pair constants %.2f and %.2f mV um), against %s mV" \
                $sigma $area $stage $pfet $nfet [sizing::target $targets baseline_sigma_design]]
            return
        }
    }
    sizing::unmet baseline_sigma_design [format "%.2f mV with %s um2 a device" $sigma [lindex $offset_areas end]]
}
