# Noise pass of the device tables

namespace eval devices {}

# Pass 2: every gate at its pass-1 voltage, every drain on one held node whose current is the output
proc devices::noise_deck {type corner temp points} {
    variable drain
    variable generators
    variable white_index
    variable flicker_indices
    set model [devices::model $type]
    set sign [expr {$type eq "pfet" ? -1 : 1}]
    set lines [list "* $model noise, $corner $temp C" {*}[sizing::header $corner $temp]]
    set index 0
    foreach point $points {
        incr index
        lappend lines "X$index d g$index 0 0 $model l=[dict get $point l] w=[dict get $point w] nf=1"
        lappend lines "VG$index g$index 0 dc [dict get $point op_vg][expr {$index == 1 ? { ac 1} : {}}]"
    }

    # Read the drain current as a voltage of one ohm
    lappend lines "Vd d 0 [expr {$sign * $drain}]" "H1 out 0 Vd 1"
    lappend lines ".option reltol=1e-6 abstol=1e-15 gmin=1e-15" .control "set numdgt=10" op
    lappend lines {*}[devices::echo total_id i(vd)]
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend lines {*}[devices::echo p${index}_id "@m.x$index.m$model\[id\]"]
    }

    # Keep each generator, so ask for one point per summary; the input source is not used
    lappend lines "noise v(out) VG1 dec 5 1 1e8 1" "setplot noise1"
    foreach position [lsort -unique -integer [list $white_index {*}$flicker_indices]] {
        lappend lines {*}[devices::echo frequency_$position "frequency\[$position\]"]
    }
    for {set index 1} {$index <= [llength $points]} {incr index} {
        set prefix onoise.m.x$index.m$model
        foreach generator $generators {
            lappend lines {*}[devices::echo n${index}_$generator "$prefix.$generator\[$white_index\]"]
        }
        foreach position $flicker_indices {
            lappend lines {*}[devices::echo n${index}_f$position "$prefix.1overf\[$position\]"]
        }
    }
    lappend lines .endc .end
    return $lines
}

# Noise figures of pass 2 per point, after checking its currents against pass 1
proc devices::noises {type output points} {
    variable generators
    variable white_index
    variable flicker_indices
    set figures [sizing::figures $output]

    # Compare the summed terminal currents and each channel current with pass 1
    set sum 0.0
    foreach point $points {
        set sum [expr {$sum + [dict get $point id]}]
    }
    set sign [expr {$type eq "pfet" ? 1 : -1}]
    devices::matched "summed drain current" [expr {$sign * $sum}] [sizing::figure $figures total_id]

    set frequencies {}
    foreach position $flicker_indices {
        lappend frequencies [sizing::figure $figures frequency_$position]
    }
    if {abs([sizing::figure $figures frequency_$white_index] - 1.0) > 1e-6} {
        return -code error "devices: the white density is read at [sizing::figure $figures frequency_$white_index] Hz, not 1 Hz"
    }
    set noises {}
    set index 0
    foreach point $points {
        incr index
        devices::matched "case $index drain current" [dict get $point op_id] [sizing::figure $figures p${index}_id]
        set white {}
        foreach generator $generators {
            lappend white [sizing::figure $figures n${index}_$generator]
        }
        set flicker {}
        foreach position $flicker_indices {
            lappend flicker [sizing::figure $figures n${index}_f$position]
        }
        lappend noises [dict create white $white frequencies $frequencies flicker $flicker]
    }
    return $noises
}

# Gate-referred white density from the drain current densities of the white generators
proc devices::white {densities gm} {
    if {![string is double -strict $gm] || $gm <= 0} {
        return -code error "devices: gm '$gm' is not a positive number"
    }
    set power 0.0
    foreach density $densities {
        if {![string is double -strict $density] || [string match -nocase *nan* $density] ||
                [string match -nocase *inf* $density] || $density < 0} {
            return -code error "devices: white noise density '$density' is negative or not a number"
        }
        set power [expr {$power + $density ** 2}]
    }
    if {$power <= 0} {
        return -code error "devices: no white noise"
    }
    return [expr {sqrt($power) / $gm}]
}

# Fit the gate-referred 1/f power; returns slope and density at 1 Hz in V^2/Hz
proc devices::flicker {frequencies densities gm} {
    if {![string is double -strict $gm] || $gm <= 0} {
        return -code error "devices: gm '$gm' is not a positive number"
    }
    set powers {}
    foreach density $densities {
        if {![string is double -strict $density]} {
            return -code error "devices: 1/f density '$density' is not a number"
        }
        lappend powers [expr {($density / $gm) ** 2}]
    }
    return [sizing::power_fit $frequencies $powers]
}

# Frequency where the 1/f power meets the white power
proc devices::corner {flicker slope white} {
    if {$slope <= 0 || $flicker <= 0 || $white <= 0} {
        return -code error "devices: no 1/f corner from flicker $flicker, slope $slope, white $white"
    }
    return [expr {($flicker / $white ** 2) ** (1.0 / $slope)}]
}

# Slope factor n = 1 / (Ut gm/Id) at the weakest-inversion row, the one of greatest gm/Id
proc devices::slope_factor {gm_ids temp} {
    set index [sizing::extreme $gm_ids greatest]
    set thermal [expr {$sizing::boltzmann * ($temp + 273.15) / $sizing::charge}]
    return [expr {1.0 / ($thermal * [lindex $gm_ids $index])}]
}
