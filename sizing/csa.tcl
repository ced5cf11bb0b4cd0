# CSA choices: reference, current budget, input pair, loads, Cf and feedback

namespace eval sizing {
    # Input pair search grid
    variable pair_lengths {0.5 1 2 4}
    variable pair_fingers {2 5 10 20 40}
    variable pair_units {2 4 6 8 10 12 14 16 20 24 28 32 40 48 56 64}

    # Tail cascode headroom and the spare below AVDD
    variable tail_headroom 0.5
    variable supply_spare 0.1

    # Cascodes run at L 2 um and 0.5 uA/um, loads at the longest tabled L and the densest current
    variable cascode_length 2
    variable cascode_density 5e-7
    variable load_length 4

    # Shaper amplifier input pair: L 1 um at 0.1 uA/um
    variable shaper_length 1
    variable shaper_density 1e-7
}

# Add a reason line to the design
proc sizing::reason {designVar text} {
    upvar 1 $designVar design
    dict lappend design reasons $text
}

# Key of a corner point
proc sizing::point_key {corner temp} {
    return "$corner $temp"
}

# Reference: the candidate whose worst corner ratio leaves the largest nominal current
proc sizing::choose_reference {designVar} {
    upvar 1 $designVar design
    variable data
    set targets [dict get $design targets]
    set table [sizing::read_table [file join $data reference.txt]]
    set limit [sizing::target $targets avdd_current_max]
    set margin [sizing::target $targets current_margin]
    set names {}
    set nominals {}
    set found [dict create]
    foreach row [dict get $table rows] {
        set candidate [lindex $row [sizing::column $table candidate]]
        if {$candidate ni $names} {
            lappend names $candidate
        }
    }
    foreach candidate $names {
        set ratios [dict create]
        set iref [dict create]
        set iavdd [dict create]
        foreach point [sizing::points] {
            lassign $point corner temp
            set key [sizing::point_key $corner $temp]
            set conditions [list candidate $candidate corner $corner temp $temp]
            dict set ratios $key [sizing::value $table $conditions ratio]
            dict set iref $key [expr {1e-6 * [sizing::value $table $conditions iref]}]
            dict set iavdd $key [expr {1e-6 * [sizing::value $table $conditions iavdd]}]
        }
        set values [dict values $ratios]
        set worst [lindex [dict keys $ratios] [sizing::extreme $values greatest]]
        set least [lindex [dict keys $ratios] [sizing::extreme $values least]]
        set nominal [expr {1e-6 * $limit / [dict get $ratios $worst] * (1 - $margin)}]
        dict set found $candidate [dict create candidate $candidate ratios $ratios iref $iref iavdd $iavdd \
            worst $worst least $least nominal $nominal]
        lappend nominals $nominal
    }
    set chosen [dict get $found [lindex $names [sizing::extreme $nominals greatest]]]
    dict set design reference $chosen
    set ratios [dict get $chosen ratios]
    sizing::reason design [format "reference: %s, worst ratio %.3f at %s and least %.3f at %s, so %.1f uA nominal (the limit over the worst ratio, less %.0f %%), the largest of %s" \
        [dict get $chosen candidate] [dict get $ratios [dict get $chosen worst]] [dict get $chosen worst] \
        [dict get $ratios [dict get $chosen least]] [dict get $chosen least] [expr {1e6 * [dict get $chosen nominal]}] \
        [expr {100 * $margin}] [join $names ", "]]
}

# Branch currents at tt 27 C; the pair takes what the other branches leave
proc sizing::choose_budget {designVar} {
    upvar 1 $designVar design
    set targets [dict get $design targets]
    set reference [dict get $design reference]
    set least [dict get $reference ratios [dict get $reference least]]

    # Buffer: slew into the load capacitance and the largest level into the load resistance
    set swing [expr {20 * [sizing::target $targets test_charge] * 1e-6 * [sizing::target $targets gain_design]}]
    set level [expr {[sizing::target $targets baseline_level] + $swing}]
    set load [expr {$level / (1e6 * [sizing::target $targets load_resistance])}]
    set slewing [expr {1e-12 * [sizing::target $targets load_capacitance] * 1e6 * [sizing::target $targets slew]}]
    set buffer [expr {($slewing + $load) / $least * (1 + [sizing::target $targets buffer_margin])}]
    set buffer [expr {1e-6 * ceil(1e6 * $buffer)}]

    # Fixed branches
    set branches [dict create \
        reference [dict get $reference iavdd "tt 27"] \
        bias [expr {1e-6 * [sizing::target $targets bias_current]}] \
        follower [expr {1e-6 * [sizing::target $targets follower_current]}] \
        shaper [expr {1e-6 * [sizing::target $targets shaper_current]}] \
        buffer $buffer \
        load [expr {[sizing::target $targets baseline_level] / (1e6 * [sizing::target $targets load_resistance])}] \
        divider [expr {[sizing::target $targets supply] / (1e6 * [sizing::target $targets divider_resistance])}]]
    set others 0.0
    foreach value [dict values $branches] {
        set others [expr {$others + $value}]
    }

    # Tail current in steps of 2 uA
    set tail [expr {2e-6 * floor(([dict get $reference nominal] - $others) / 2e-6)}]
    if {$tail <= 0} {
        sizing::unmet avdd_current_max [format "the branches other than the pair take %.1f uA of %.1f uA" \
            [expr {1e6 * $others}] [expr {1e6 * [dict get $reference nominal]}]]
    }
    dict set branches tail $tail
    dict set design branches $branches
    dict set design pair_current [expr {$tail / 2}]
    sizing::reason design [format "buffer: %.0f uA, for %.1f uA of slewing at %s V/us into %s pF and %.2f uA into %s Mohm at %.2f V, over the least reference ratio %.3f, plus %.0f %%" \
        [expr {1e6 * $buffer}] [expr {1e6 * $slewing}] [sizing::target $targets slew] [sizing::target $targets load_capacitance] \
        [expr {1e6 * $load}] [sizing::target $targets load_resistance] $level $least [expr {100 * [sizing::target $targets buffer_margin]}]]
    sizing::reason design [format "pair tail: %.0f uA, what the nominal %.1f uA leaves after %.1f uA for the reference, bias, follower, shaper, buffer, load and divider" \
        [expr {1e6 * $tail}] [expr {1e6 * [dict get $reference nominal]}] [expr {1e6 * $others}]]
}

# Input capacitance at IN: detector, wiring, Cf and the pair's share of its gate capacitance
proc sizing::input_capacitance {design cgg} {
    set targets [dict get $design targets]
    return [expr {1e-12 * ([sizing::target $targets detector] + [sizing::target $targets stray]) +
        1e-15 * [sizing::target $targets cf] + [sizing::target $targets input_share] * $cgg}]
}

# Series terms of a PMOS pair at one current, as ENC at the target peaking time
proc sizing::pair_terms {design corner temp l w id tau} {
    set device [sizing::device_at pfet $corner $temp $l $w $id]
    set ct [sizing::input_capacitance $design [dict get $device cgg]]
    set white [sizing::enc_white $ct [expr {2 * [dict get $device white] ** 2}] $tau]
    set flicker [sizing::enc_flicker $ct [expr {2 * [dict get $device flicker]}] [dict get $device slope] $tau]
    return [dict create device $device ct $ct white $white flicker $flicker]
}

# Input pair: least series ENC at tt 27 C over the grid, within the pair's current
proc sizing::choose_pair {designVar} {
    upvar 1 $designVar design
    variable pair_lengths
    variable pair_fingers
    variable pair_units
    variable tail_headroom
    variable supply_spare
    set targets [dict get $design targets]
    set tau [expr {1e-6 * [sizing::target $targets peaking]}]
    set id [dict get $design pair_current]
    set room [expr {[sizing::target $targets supply] - $supply_spare - $tail_headroom - [sizing::target $targets input_level]}]
    set candidates {}
    set encs {}
    foreach l $pair_lengths {
        foreach finger $pair_fingers {
            foreach units $pair_units {
                set w [expr {$finger * 2 * $units}]
                # Skip densities outside the table; any other failure stops the sizing
                if {[catch {sizing::pair_terms $design tt 27 $l $w $id $tau} terms options]} {
                    if {[dict get $options -errorcode] eq {SIZING range}} {
                        continue
                    }
                    return -options $options $terms
                }
                if {[dict get $terms device vgs] > $room} {
                    continue
                }
                lappend candidates [dict create l $l finger $finger units $units w $w terms $terms]
                lappend encs [sizing::quadrature [list [dict get $terms white] [dict get $terms flicker]]]
            }
        }
    }
    if {[llength $candidates] == 0} {
        sizing::unmet enc_design [format "no input pair of the grid fits %.1f uA per device" [expr {1e6 * $id}]]
    }
    set best [sizing::extreme $encs least]
    set pair [lindex $candidates $best]
    dict set pair id $id
    dict set design pair $pair
    set terms [dict get $pair terms]
    sizing::reason design [format "input pair: W %g um (%d units of two %g um fingers), L %g um, %.0f uA a device: series %.1f e- (white %.1f, 1/f %.1f) at 2 pF and 1 us, the least of %d candidates; gm %.3f mS, white %.3f nV/rtHz a device, Cgg %.3f pF, VSG %.3f V" \
        [dict get $pair w] [dict get $pair units] [dict get $pair finger] [dict get $pair l] [expr {1e6 * $id}] \
        [lindex $encs $best] [dict get $terms white] [dict get $terms flicker] [llength $candidates] \
        [expr {1e3 * [dict get $terms device gm]}] [expr {1e9 * [dict get $terms device white]}] \
        [expr {1e12 * [dict get $terms device cgg]}] [dict get $terms device vgs]]
}

# Loads: NMOS at the longest tabled L and the densest tabled current, each with a source resistor
proc sizing::choose_loads {designVar} {
    upvar 1 $designVar design
    variable load_length
    variable lookup_width
    set targets [dict get $design targets]
    set id [dict get $design pair_current]
    set table [sizing::device_table nfet]
    set currents {}
    foreach row [sizing::select $table [list corner tt temp 27 l $load_length w $lookup_width]] {
        lappend currents [lindex $row [sizing::column $table id]]
    }
    set density [expr {[lindex $currents [sizing::extreme $currents greatest]] / $lookup_width}]

    # Widen for the greatest reference ratio, so that every point stays within the table
    set reference [dict get $design reference]
    set w [expr {ceil($id * [dict get $reference ratios [dict get $reference worst]] / $density)}]
    set resistance [expr {[sizing::target $targets load_drop] / $id}]
    dict set design loads [dict create l $load_length w $w resistance $resistance]
    set device [sizing::device_at nfet tt 27 $load_length $w $id]
    sizing::reason design [format "loads: NMOS W %g um, L %g um, gm/Id %.2f /V, each on %.1f kohm (%.2f V), which divides its noise current by %.2f" \
        $w $load_length [dict get $device gm_id] [expr {1e-3 * $resistance}] [sizing::target $targets load_drop] \
        [expr {(1 + [dict get $device gm] * $resistance) ** 2}]]
}

# Input-referred noise of a pair with degenerated mirror loads: white density and 1/f terms
proc sizing::amplifier_noise {corner temp pair_l pair_w load_l load_w resistance id} {
    set pair [sizing::device_at pfet $corner $temp $pair_l $pair_w $id]
    set load [sizing::device_at nfet $corner $temp $load_l $load_w $id]
    set kt [sizing::kt $temp]
    set gm [dict get $pair gm]
    set gmn [dict get $load gm]
    set divider [expr {(1 + $gmn * $resistance) ** 2}]

    # Load drain noise and the resistor's, through the degeneration, over gm squared of the pair
    set load_white [expr {2 * (4 * $kt * [dict get $load gamma_n] * $gmn + 4 * $kt * $gmn * $gmn * $resistance) / $divider / ($gm * $gm)}]
    set load_flicker [expr {2 * [dict get $load flicker] * $gmn * $gmn / $divider / ($gm * $gm)}]
    return [dict create pair $pair load $load \
        white [expr {2 * [dict get $pair white] ** 2}] \
        flicker [list [list [expr {2 * [dict get $pair flicker]}] [dict get $pair slope]]] \
        load_white $load_white \
        load_flicker [list [list $load_flicker [dict get $load slope]]]]
}

# Open-loop gain of the telescopic cascode at one point
proc sizing::open_loop_gain {design corner temp} {
    variable cascode_length
    variable cascode_density
    set id [expr {[dict get $design pair_current] * [dict get $design reference ratios [sizing::point_key $corner $temp]]}]
    set pair [dict get $design pair]
    set loads [dict get $design loads]
    set width [expr {ceil([dict get $design pair_current] / $cascode_density)}]
    set input [sizing::device_at pfet $corner $temp [dict get $pair l] [dict get $pair w] $id]
    set upper [sizing::device_at pfet $corner $temp $cascode_length $width $id]
    set lower [sizing::device_at nfet $corner $temp $cascode_length $width $id]
    set load [sizing::device_at nfet $corner $temp [dict get $loads l] [dict get $loads w] $id]
    set up [expr {[dict get $upper gm] / [dict get $upper gds] / [dict get $input gds]}]
    set down [expr {[dict get $lower gm] / [dict get $lower gds] / [dict get $load gds] *
        (1 + [dict get $load gm] * [dict get $loads resistance])}]
    return [expr {[dict get $input gm] * $up * $down / ($up + $down)}]
}

# A0 at every point against its least
proc sizing::check_open_loop_gain {designVar} {
    upvar 1 $designVar design
    variable cascode_length
    variable cascode_density
    set least ""
    foreach point [sizing::points] {
        lassign $point corner temp
        set gain [sizing::open_loop_gain $design $corner $temp]
        dict set design a0 [sizing::point_key $corner $temp] $gain
        lappend gains $gain
    }
    set index [sizing::extreme $gains least]
    set key [lindex [dict keys [dict get $design a0]] $index]
    set minimum [sizing::target [dict get $design targets] a0_min]
    if {[lindex $gains $index] < $minimum} {
        sizing::unmet a0_min [format "A0 is %.0f at %s" [lindex $gains $index] $key]
    }
    sizing::reason design [format "A0: %.0f at tt 27 C and %.0f at %s, the least, with cascodes at L %g um and %.1f uA/um" \
        [dict get $design a0 "tt 27"] [lindex $gains $index] $key $cascode_length [expr {1e6 * $cascode_density}]]
}
