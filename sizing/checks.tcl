# Sizing checks against simulation

source [file join [file dirname [file normalize [info script]]] size.tcl]
source [file join [file dirname [file normalize [info script]]] feedback.tcl]

namespace eval checks {
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable mim sky130_fd_pr__cap_mim_m3_1

    # Tolerances: relative, and in dB for the filter
    variable device_tolerance 0.10
    variable enc_tolerance 0.20
    variable gain_tolerance 0.05
    variable peaking_tolerance 0.03
    variable filter_tolerance 3.0
    variable open_loop_tolerance 0.30
    variable feedback_noise_tolerance 0.25

    # Input device bias and the frequency of its white density
    variable drain 1.0
    variable white_frequency 10e6
    variable current_match 1e-3

    # Charge step: 22.43 mV falling on 10 fF injects 1400 electrons
    variable step 0.02243
    variable bench 10e-15
    variable electrons 1400
    variable step_at 0.5e-6
    variable fall 1e-9

    # Transients: length after the step and largest time step
    variable settle 5.5e-6
    variable time_step 1e-9

    # CR-RC of the series ENC deck, and its noise band
    variable tau 1e-6
    variable crrc_capacitance 1e-12
    variable noise_from 10
    variable noise_to 100e6
    variable noise_points 20

    # Unity-gain frequency of the ideal CSA; without a pole its loop stalls the transient
    variable csa_bandwidth 1e9

    # Ideal shaper amplifier gain, input capacitance probe frequency, filter frequency
    variable opamp_gain 1e6
    variable probe_frequency 1e5
    variable filter_frequency 1e5
    variable supply 3.3

    # The second section's replica draws its current through the first, so VWELL sits below AVDD
    variable level_drop 0.3

    # The pair's source leaves about 2.2 V above the load resistors for four devices, so none can
    # sit at the tables' 1 V; the PMOS cascode takes what the pair, NMOS cascode and load leave
    variable pair_vds 0.5
    variable nmos_cascode_vds 0.3
    variable load_vds 0.5

    # Passes that move the bias gates onto those levels, and the saturation margin over vdsat in V
    variable bias_passes 12
    variable saturation_margin 0.1

    # Open-loop gain frequency, and the inductor that holds OUT at the mirror's level only at DC
    variable gain_frequency 10
    variable hold_inductance 1e12

    # Band of the feedback noise
    variable noise_low 10e3
    variable noise_high 100e3

    # Keep gmin far below the feedback picoamperes, and resolve them; the transients keep the
    # default abstol and vntol, because tighter ones stall the first time step of the pair decks
    variable options ".option reltol=1e-6 abstol=1e-18 vntol=1e-10 gmin=1e-15"
    variable transient_options ".option reltol=1e-6"
}

# Number check

# Refuse a figure that is not a finite number
proc checks::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
            [string match -nocase *inf* $value]} {
        return -code error "checks: $name is '$value', not a number"
    }
    return $value
}

# Relative distance of a figure from the sizing's or another expected one, refused past the tolerance
proc checks::relative {name measured expected tolerance {reference "the sizing's"}} {
    checks::number "$name from simulation" $measured
    checks::number "$name from the sizing" $expected
    if {$expected == 0} {
        return -code error "checks: $name from the sizing is 0"
    }
    set distance [expr {abs($measured - $expected) / abs($expected)}]
    set detail [format "%s %.5g against %s %.5g, %.2f %% off, tolerance %.3g %%" \
        $name $measured $reference $expected [expr {100 * $distance}] [expr {100 * $tolerance}]]
    if {$distance > $tolerance} {
        return -code error "checks: $detail"
    }
    return $detail
}

# Comparisons of each check

proc checks::device_compare {measured expected} {
    variable device_tolerance
    set details {}
    foreach name {gm white} {
        if {![dict exists $measured $name] || ![dict exists $expected $name]} {
            return -code error "checks: input device $name is missing"
        }
        lappend details [checks::relative $name [dict get $measured $name] [dict get $expected $name] $device_tolerance]
    }
    return [join $details "; "]
}

proc checks::enc_compare {measured expected} {
    variable enc_tolerance
    return [checks::relative "series ENC, e-" $measured $expected $enc_tolerance]
}

proc checks::gain_compare {measured expected} {
    variable gain_tolerance
    return [checks::relative "gain, uV/e-" $measured $expected $gain_tolerance]
}

proc checks::peaking_compare {measured expected} {
    variable peaking_tolerance
    return [checks::relative "peaking, s" $measured $expected $peaking_tolerance]
}

proc checks::open_loop_compare {measured expected} {
    variable open_loop_tolerance
    return [checks::relative "open-loop gain" $measured $expected $open_loop_tolerance]
}

proc checks::feedback_noise_compare {measured expected {reference "the sizing's"}} {
    variable feedback_noise_tolerance
    variable noise_low
    variable noise_high
    set details {}
    foreach {end frequency} [list low $noise_low high $noise_high] {
        if {![dict exists $measured $end]} {
            return -code error "checks: feedback noise at the $end end of the band is missing"
        }
        lappend details [checks::relative [format "noise at %g kHz, A^2/Hz" [expr {$frequency / 1e3}]] \
            [dict get $measured $end] $expected $feedback_noise_tolerance $reference]
    }
    return [join $details "; "]
}

proc checks::filter_compare {measured expected} {
    variable filter_tolerance
    checks::number "filter attenuation from simulation" $measured
    checks::number "filter attenuation from the sizing" $expected
    set distance [expr {abs($measured - $expected)}]
    set detail [format "attenuation %.2f dB against the sizing's %.2f dB, %.2f dB off, tolerance %.3g dB" \
        $measured $expected $distance $filter_tolerance]
    if {$distance > $filter_tolerance} {
        return -code error "checks: $detail"
    }
    return $detail
}

# Deck parts

# Drain level that gives the pair |VDS| of the tables at the sizing's VSG
proc checks::held_level {design} {
    variable drain
    set pair [dict get $design pair]
    set device [sizing::device_at pfet tt 27 [dict get $pair l] [dict get $pair w] [dict get $design pair_current]]
    return [expr {[sizing::target [dict get $design targets] input_level] + [dict get $device vgs] - $drain}]
}

# Detector and wiring from IN to ground
proc checks::detector {design} {
    set targets [dict get $design targets]
    return [expr {1e-12 * ([sizing::target $targets detector] + [sizing::target $targets stray])}]
}

# Pole-zero resistor: the feedback resistance at tt 27 C over the copies
proc checks::pole_zero {design} {
    return [expr {[sizing::feedback_at $design tt 27] / [dict get $design shaper copies]}]
}

# One device of the pair: its fingers in parallel, because the kit bins on the instance width
proc checks::pair_device {name drain gate source design {body ""}} {
    variable pfet
    set pair [dict get $design pair]
    if {$body eq ""} {
        set body $source
    }
    return "X$name $drain $gate $source $body $pfet l=[dict get $pair l] w=[dict get $pair finger] nf=1 m=[expr {2 * [dict get $pair units]}]"
}

# Falling charge step on the bench capacitor into IN
proc checks::bench_lines {} {
    variable step
    variable bench
    variable step_at
    variable fall
    return [list "Cbench bench in $bench" \
        "Vbench bench 0 dc $step ac 1 pwl(0 $step $step_at $step [expr {$step_at + $fall}] 0)"]
}

# Time the step crosses its middle
proc checks::step_time {} {
    variable step_at
    variable fall
    return [expr {$step_at + $fall / 2}]
}

proc checks::tran_line {} {
    variable step_at
    variable settle
    variable time_step
    return "tran $time_step [expr {$step_at + $settle}] 0 $time_step"
}

# CSA of the sized pair: ideal tail, drains held, difference current into an ideal transimpedance
# and a unity buffer; the transimpedance is set after the operating point to A0 over the measured gm
proc checks::csa_lines {design feedback} {
    variable csa_bandwidth
    set id [dict get $design pair_current]
    set pair [dict get $design pair]
    set device [sizing::device_at pfet tt 27 [dict get $pair l] [dict get $pair w] $id]
    set held [checks::held_level $design]
    set cf [sizing::group $design [dict get $design cf_units] extracted tt 27]
    set lines [list "Vref vref 0 [sizing::target [dict get $design targets] input_level]" "Itail 0 source [expr {2 * $id}]" \
        [checks::pair_device in held1 in source $design] [checks::pair_device ref held2 vref source $design] \
        "Vheld1 held1 0 $held" "Vheld2 held2 0 $held" "F1 0 sense Vheld1 1" "F2 sense 0 Vheld2 1" \
        "Rt sense vref [expr {[dict get $design a0 {tt 27}] / [dict get $device gm]}] noisy=0" \
        "Csense sense vref [expr {[dict get $device gm] / (2 * $sizing::pi * $csa_bandwidth)}]" "Ecsa csa 0 sense 0 1" \
        "Cf in csa $cf" "Rf in csa $feedback noisy=0" "Cdet in 0 [checks::detector $design]"]
    return [concat $lines [checks::bench_lines]]
}

# Control lines that set the transimpedance for A0 at the measured gm
proc checks::a0_lines {design} {
    variable pfet
    return [list op "let gm_in = @m.xin.m$pfet\[gm\]" "let gm_ref = @m.xref.m$pfet\[gm\]" \
        "let rt_value = [dict get $design a0 {tt 27}] / gm_in" "alter @rt\[resistance\] = rt_value" \
        "print gm_in gm_ref"]
}

# Control lines that print the peak of NODE in DIRECTION (max or min) and its baseline
proc checks::peak_lines {node direction name} {
    variable step_at
    variable settle
    set stop [expr {$step_at + $settle}]
    return [list "meas tran ${name}_base find v($node) at=$step_at" \
        "meas tran ${name}_top $direction v($node) from=[checks::step_time] to=$stop" \
        "meas tran ${name}_at ${direction}_at v($node) from=[checks::step_time] to=$stop" \
        "print ${name}_base ${name}_top ${name}_at"]
}

# Height of a peak above its baseline in the pulse direction, per electron
proc checks::gain_per_electron {figures name direction} {
    variable electrons
    set base [checks::number ${name}_base [sizing::figure $figures ${name}_base]]
    set top [checks::number ${name}_top [sizing::figure $figures ${name}_top]]
    set height [expr {$direction eq "max" ? $top - $base : $base - $top}]
    if {!($height > 0)} {
        return -code error "checks: $name shows no pulse in the $direction direction: baseline $base V, peak $top V"
    }
    return [expr {$height / $electrons}]
}

# Check 1: input device

proc checks::device_deck {design} {
    variable pfet
    variable drain
    variable white_frequency
    variable options
    set lines [list "* Input device of the sized pair, tt 27 C" {*}[sizing::header tt 27]]

    # Servo copy: its gate holds the drain at -1 V with the pair current
    lappend lines [checks::pair_device servo drain_servo gate_servo 0 $design] \
        "Iservo drain_servo 0 [dict get $design pair_current]" "Vtarget target 0 [expr {-$drain}]" \
        "Eservo gate_servo 0 TABLE {1e6*(v(drain_servo)-v(target))} = (-5 -5) (5 5)"

    # Checked copy: gate on a source set from the servo, drain current read as a voltage
    lappend lines [checks::pair_device check drain_check gate_check 0 $design] \
        "Vgate gate_check 0 dc 0 ac 1" "Vdrain drain_check 0 [expr {-$drain}]" "Hread out 0 Vdrain 1"
    lappend lines $options .control "set numdgt=10" op "let gate = v(gate_servo)" "print gate" "alter vgate dc = gate" op \
        "let gm = @m.xcheck.m$pfet\[gm\]" "let drain_current = i(vdrain)" "print gm drain_current" \
        "noise v(out) vgate lin 2 $white_frequency [expr {2 * $white_frequency}]" "setplot previous" \
        "let white = inoise_spectrum\[0\]" "let white_frequency = frequency\[0\]" "print white white_frequency" \
        .endc .end
    return $lines
}

proc checks::device_figures {output id} {
    variable white_frequency
    variable current_match
    set figures [sizing::figures $output]
    set current [checks::number drain_current [sizing::figure $figures drain_current]]
    if {abs($current - $id) > $current_match * $id} {
        return -code error [format "checks: the checked device carries %.6g A, not the pair current %.6g A" $current $id]
    }
    set frequency [checks::number white_frequency [sizing::figure $figures white_frequency]]
    if {abs($frequency - $white_frequency) > 1e-6 * $white_frequency} {
        return -code error "checks: the white density was read at $frequency Hz, not $white_frequency Hz"
    }
    return [dict create gm [checks::number gm [sizing::figure $figures gm]] \
        white [checks::number white [sizing::figure $figures white]]]
}

# Check 2: series ENC of the pair

proc checks::enc_deck {design} {
    variable tau
    variable crrc_capacitance
    variable noise_from
    variable noise_to
    variable noise_points
    variable probe_frequency
    variable transient_options
    set lines [list "* Series ENC of the sized pair through a CR-RC of 1 us, tt 27 C" {*}[sizing::header tt 27]]

    # A DC feedback resistor far above the CR-RC band
    lappend lines {*}[checks::csa_lines $design 1e13]

    # CR-RC with ideal parts and a buffer between them
    set resistance [expr {$tau / $crrc_capacitance}]
    lappend lines "Ccr csa cr $crrc_capacitance" "Rcr cr 0 $resistance noisy=0" "Ebuffer buffered 0 cr 0 1" \
        "Rrc buffered shaped $resistance noisy=0" "Crc shaped 0 $crrc_capacitance"

    # Probe copy of the pair whose input current gives its capacitance at IN
    set held [checks::held_level $design]
    lappend lines "Vprobe probe 0 dc [sizing::target [dict get $design targets] input_level] ac 1" "Itail_probe 0 source_probe [expr {2 * [dict get $design pair_current]}]" \
        [checks::pair_device probe held_probe probe source_probe $design] \
        [checks::pair_device probe_ref held_probe_ref vref source_probe $design] \
        "Vheld_probe held_probe 0 $held" "Vheld_probe_ref held_probe_ref 0 $held"

    lappend lines $transient_options .control "set numdgt=10" {*}[checks::a0_lines $design] \
        "ac lin 1 $probe_frequency $probe_frequency" \
        "let pair_c = abs(imag(i(vprobe))) / (2 * pi * $probe_frequency)" "print pair_c" \
        "noise v(shaped) vbench dec $noise_points $noise_from $noise_to" "print onoise_total" \
        [checks::tran_line] {*}[checks::peak_lines shaped max pulse] .endc .end
    return $lines
}

# Series ENC and the deck's Ct
proc checks::enc_figures {output design} {
    variable bench
    set figures [sizing::figures $output]
    set noise [checks::number onoise_total [sizing::figure $figures onoise_total]]
    if {!($noise > 0)} {
        return -code error "checks: the CR-RC output noise is $noise V"
    }
    set gain [checks::gain_per_electron $figures pulse max]
    set cf [sizing::group $design [dict get $design cf_units] extracted tt 27]
    set ct [expr {[checks::detector $design] + $bench + $cf + [checks::number pair_c [sizing::figure $figures pair_c]]}]
    return [dict create enc [expr {$noise / $gain}] noise $noise gain $gain ct $ct]
}

# Series ENC of the sizing: white and 1/f of the pair in quadrature
proc checks::enc_sizing {design} {
    set pair [dict get $design pair]
    set terms [sizing::pair_terms $design tt 27 [dict get $pair l] [dict get $pair w] [dict get $design pair_current] 1e-6]
    return [dict create enc [sizing::quadrature [list [dict get $terms white] [dict get $terms flicker]]] \
        white [dict get $terms white] flicker [dict get $terms flicker] ct [dict get $terms ct]]
}

# Check 3: gain through the designed shaper

# Shaper of one code: Cd with the pole-zero resistor beside it, Ri, and the integrator
proc checks::shaper_lines {suffix input elements pz} {
    variable opamp_gain
    return [list "Ccd$suffix $input cr$suffix [dict get $elements cd]" "Rpz$suffix $input cr$suffix $pz noisy=0" \
        "Ri$suffix cr$suffix sum$suffix [dict get $elements ri] noisy=0" \
        "Rfb$suffix sum$suffix shaped$suffix [dict get $elements rfb] noisy=0" \
        "Cfb$suffix sum$suffix shaped$suffix [dict get $elements cfb]" \
        "Eamp$suffix shaped$suffix vref vref sum$suffix $opamp_gain"]
}

proc checks::gain_deck {design} {
    variable transient_options
    set feedback [sizing::feedback_at $design tt 27]
    set elements [sizing::shaper_at $design 1 extracted tt 27]
    set lines [list "* Conversion gain through the designed shaper, PEAK 01, tt 27 C" {*}[sizing::header tt 27]]
    lappend lines {*}[checks::csa_lines $design $feedback] {*}[checks::shaper_lines "" csa $elements [checks::pole_zero $design]] \
        "Eout out 0 shaped 0 1"

    # The integrator inverts, so the pulse at OUT falls below its baseline
    lappend lines $transient_options .control "set numdgt=10" {*}[checks::a0_lines $design] \
        [checks::tran_line] {*}[checks::peak_lines out min pulse] .endc .end
    return $lines
}

# Gain in uV/e-
proc checks::gain_figures {output} {
    return [expr {1e6 * [checks::gain_per_electron [sizing::figures $output] pulse min]}]
}

# Check 4: peaking of every PEAK code

proc checks::peaking_deck {design codes} {
    variable transient_options
    set feedback [sizing::feedback_at $design tt 27]
    set cf [sizing::group $design [dict get $design cf_units] schematic tt 27]
    set lines [list "* Peaking of every PEAK code with ideal amplifiers, schematic values, tt 27 C" {*}[sizing::header tt 27]]

    # Ideal CSA of gain A0
    lappend lines "Vref vref 0 [sizing::target [dict get $design targets] input_level]" \
        "Ecsa csa vref vref in [dict get $design a0 {tt 27}]" "Cf in csa $cf" "Rf in csa $feedback noisy=0" \
        "Cdet in 0 [checks::detector $design]" {*}[checks::bench_lines]

    # One shaper a code, all driven by the CSA
    set control {}
    foreach code $codes {
        lappend lines {*}[checks::shaper_lines _$code csa [sizing::shaper_at $design $code schematic tt 27] [checks::pole_zero $design]]
        lappend control {*}[checks::peak_lines shaped_$code min code_$code]
    }
    lappend lines $transient_options .control "set numdgt=10" [checks::tran_line] {*}$control .endc .end
    return $lines
}

# Peaking of each code, from the step to the peak
proc checks::peaking_figures {output codes} {
    set figures [sizing::figures $output]
    set peakings [dict create]
    foreach code $codes {
        checks::gain_per_electron $figures code_$code min
        set time [checks::number code_${code}_at [sizing::figure $figures code_${code}_at]]
        dict set peakings $code [expr {$time - [checks::step_time]}]
    }
    return $peakings
}

# Check 5: VWELL filter

# Two sections of the feedback PMOS with MiM groups, each gate from one replica copy on its input,
# the second at a tenth of the current per device
proc checks::filter_deck {design corner temp} {
    variable pfet
    variable mim
    variable supply
    variable filter_frequency
    variable options
    set feedback [dict get $design feedback]
    set size "l=[dict get $feedback l] w=[dict get $feedback w]"
    set side [dict get $design unit side]
    set units [dict get $design filters well_units]
    set current [expr {[dict get $feedback current] / [dict get $feedback copies]}]
    set lines [list "* VWELL filter from AVDD, $corner $temp C" {*}[sizing::header $corner $temp]]
    lappend lines "Vavdd avdd 0 dc $supply ac 1"
    foreach {section from to share} {1 avdd middle 1 2 middle vwell 0.1} {
        lappend lines "Xsection$section $to gate$section $from $from $pfet $size" \
            "Xreplica$section gate$section gate$section $from $from $pfet $size" \
            "Ireplica$section gate$section 0 [expr {$current * $share}]"
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines "Xc${section}_$unit $to 0 $mim w=$side l=$side"
        }
    }
    lappend lines $options .control "set numdgt=10" op \
        "let r_first = 1 / @m.xsection1.m$pfet\[gds\]" "let r_second = 1 / @m.xsection2.m$pfet\[gds\]" \
        "let vwell_dc = v(vwell)" "print r_first r_second vwell_dc" \
        "ac lin 1 $filter_frequency $filter_frequency" "let attenuation = -db(v(vwell))" "let filter_frequency = real(frequency)" \
        "print attenuation filter_frequency" .endc .end
    return $lines
}

# Attenuation in dB at 100 kHz, with both section resistances
proc checks::filter_figures {output} {
    variable filter_frequency
    variable supply
    variable level_drop
    set figures [sizing::figures $output]
    set frequency [checks::number filter_frequency [sizing::figure $figures filter_frequency]]
    if {abs($frequency - $filter_frequency) > 1e-6 * $filter_frequency} {
        return -code error "checks: the filter was read at $frequency Hz, not $filter_frequency Hz"
    }
    set level [checks::number vwell_dc [sizing::figure $figures vwell_dc]]
    if {$level > $supply || $supply - $level > $level_drop} {
        return -code error "checks: VWELL sits at $level V, not within $level_drop V below $supply V"
    }
    return [dict create attenuation [checks::number attenuation [sizing::figure $figures attenuation]] \
        r_first [checks::number r_first [sizing::figure $figures r_first]] \
        r_second [checks::number r_second [sizing::figure $figures r_second]]]
}

# Check 6: open-loop gain of the CSA

# Stack devices and their kinds; the IN device drives OUT, the VREF device the mirror's diode side
proc checks::stack_devices {} {
    variable pfet
    variable nfet
    return [dict create in $pfet ref $pfet pcas_out $pfet pcas_diode $pfet \
        ncas_out $nfet ncas_diode $nfet load_out $nfet load_diode $nfet]
}

# Telescopic cascode of the sized pair with kit devices, ideal tail and ideal bias. PMOS bodies sit on
# the 3.3 V well, as the pair does on VWELL; NMOS bodies sit on the substrate at ground
proc checks::open_loop_deck {design} {
    variable pfet
    variable nfet
    variable supply
    variable pair_vds
    variable nmos_cascode_vds
    variable load_vds
    variable bias_passes
    variable gain_frequency
    variable hold_inductance
    variable options
    set id [dict get $design pair_current]
    set pair [dict get $design pair]
    set loads [dict get $design loads]
    set level [sizing::target [dict get $design targets] input_level]
    set width [expr {ceil($id / $sizing::cascode_density)}]
    set cascode "l=$sizing::cascode_length w=$width nf=1"
    set load "l=[dict get $loads l] w=[dict get $loads w] nf=1"
    set lines [list "* Open-loop gain of the sized CSA, kit devices with ideal tail and bias, tt 27 C" {*}[sizing::header tt 27]]

    # Starting gate levels from the tables at VSB = 0; the passes below correct them for body effect
    set input [sizing::device_at pfet tt 27 [dict get $pair l] [dict get $pair w] $id]
    set upper [sizing::device_at pfet tt 27 $sizing::cascode_length $width $id]
    set lower [sizing::device_at nfet tt 27 $sizing::cascode_length $width $id]
    set mirror [sizing::device_at nfet tt 27 [dict get $loads l] [dict get $loads w] $id]
    set drop [expr {$id * [dict get $loads resistance]}]
    set vcp [expr {$level + [dict get $input vgs] - $pair_vds - [dict get $upper vgs]}]
    set vcn [expr {$drop + $load_vds + [dict get $lower vgs]}]
    set shift [expr {[dict get $mirror vgs] - $load_vds - $nmos_cascode_vds}]

    # Pair, both inputs at the CSA input level
    lappend lines "Vwell well 0 $supply" "Itail well source [expr {2 * $id}]" \
        "Vin in 0 dc $level ac 1" "Vref vref 0 $level" \
        [checks::pair_device in pair_out in source $design well] \
        [checks::pair_device ref pair_diode vref source $design well]

    # Cascodes and degenerated loads of each side
    foreach side {out diode} {
        lappend lines "Xpcas_$side $side vcp pair_$side well $pfet $cascode" \
            "Xncas_$side $side vcn load_$side 0 $nfet $cascode" \
            "Xload_$side load_$side mirror degenerated_$side 0 $nfet $load" \
            "Rload_$side degenerated_$side 0 [dict get $loads resistance] noisy=0"
    }

    # Bias gates; the load gates sit an ideal shift above the diode side's cascode node
    lappend lines "Vcp vcp 0 $vcp" "Vcn vcn 0 $vcn" "Vmirror mirror diode $shift"

    # Hold OUT at the diode side's level through an inductor, which is open at the gain frequency
    lappend lines "Ecopy copy 0 diode 0 1" "Lhold out copy $hold_inductance"

    # Move the gates until the diode side sits at the planned drops
    lappend lines $options .control "set numdgt=10" op "repeat $bias_passes" \
        "let vcp_level = v(source) - $pair_vds - (v(pair_diode) - v(vcp))" \
        "let vcn_level = v(degenerated_diode) + $load_vds + (v(vcn) - v(load_diode))" \
        "let shift_level = v(mirror) - v(degenerated_diode) - $load_vds - $nmos_cascode_vds" \
        "alter vcp dc = vcp_level" "alter vcn dc = vcn_level" "alter vmirror dc = shift_level" op end

    # Drain-source voltage and vdsat of every device, as magnitudes
    dict for {name model} [checks::stack_devices] {
        lappend lines "let ${name}_vds = abs(@m.x$name.m$model\[vds\])" \
            "let ${name}_vdsat = abs(@m.x$name.m$model\[vdsat\])" "print ${name}_vds ${name}_vdsat"
    }
    lappend lines "ac lin 1 $gain_frequency $gain_frequency" "let gain_real = real(v(out))" \
        "let gain_imag = imag(v(out))" "let gain_frequency = real(frequency)" \
        "print gain_real gain_imag gain_frequency" .endc .end
    return $lines
}

# Open-loop gain and every device's |VDS|; a device out of saturation or a gain that does not invert fails
proc checks::open_loop_figures {output} {
    variable gain_frequency
    variable saturation_margin
    set figures [sizing::figures $output]
    set frequency [checks::number gain_frequency [sizing::figure $figures gain_frequency]]
    if {abs($frequency - $gain_frequency) > 1e-6 * $gain_frequency} {
        return -code error [format "checks: the open-loop gain was read at %g Hz, not %g Hz" $frequency $gain_frequency]
    }
    set levels [dict create]
    foreach name [dict keys [checks::stack_devices]] {
        set vds [checks::number ${name}_vds [sizing::figure $figures ${name}_vds]]
        set vdsat [checks::number ${name}_vdsat [sizing::figure $figures ${name}_vdsat]]
        if {!($vds > $vdsat + $saturation_margin)} {
            return -code error [format "checks: %s is not saturated: |VDS| %.4f V against vdsat %.4f V and %.2f V of margin" \
                $name $vds $vdsat $saturation_margin]
        }
        dict set levels $name $vds
    }
    set real [checks::number gain_real [sizing::figure $figures gain_real]]
    set imaginary [checks::number gain_imag [sizing::figure $figures gain_imag]]
    if {!($real < 0)} {
        return -code error [format "checks: OUT does not invert IN: gain %.5g%+.5gj" $real $imaginary]
    }
    return [dict create gain [expr {hypot($real, $imaginary)}] vds $levels]
}

# Check 7: feedback noise

# Feedback PMOS at VDS = 0 with its gate from the replica, as the feedback table biased it; its drain
# current is read as a voltage across an ideal transresistance of 1 ohm. The deck holds no NMOS,
# because a fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise
proc checks::feedback_noise_deck {design} {
    variable pfet
    variable noise_low
    variable noise_high
    variable options
    set feedback [dict get $design feedback]
    set size "l=[dict get $feedback l] w=[dict get $feedback w]"
    set lines [list "* Noise of the replica-biased feedback PMOS at VDS = 0, tt 27 C" {*}[sizing::header tt 27]]
    lappend lines "Vwell well 0 $feedback::well"

    # Replica copies, diode-connected, on their own source
    lappend lines "Vreplica_source replica_source 0 $feedback::level" "Ireplica replica 0 [dict get $feedback current]"
    for {set copy 1} {$copy <= [dict get $feedback copies]} {incr copy} {
        lappend lines "Xreplica$copy replica replica replica_source well $pfet $size"
    }

    # Feedback device with source and drain at the level
    lappend lines "Vsource source 0 $feedback::level" "Vdrain drain 0 dc $feedback::level ac 1" \
        "Xfeedback drain replica source well $pfet $size" "Hread out 0 Vdrain 1"

    # Noise at both ends of the band, then the forward current with the drain a swing below
    lappend lines $options .control "set numdgt=10" op \
        "let r_feedback = 1 / @m.xfeedback.m$pfet\[gds\]" "let zero_current = i(vsource)" "print r_feedback zero_current" \
        "noise v(out) vdrain lin 2 $noise_low $noise_high" "setplot previous" \
        "let low_density = onoise_spectrum\[0\]" "let low_frequency = frequency\[0\]" \
        "let high_density = onoise_spectrum\[1\]" "let high_frequency = frequency\[1\]" \
        "print low_density low_frequency high_density high_frequency" \
        "alter vdrain dc = [expr {$feedback::level - $feedback::swing}]" op \
        "let swing_current = i(vsource)" "print swing_current" .endc .end
    return $lines
}

# Noise power densities at both ends of the band, the forward current and 1/gds
proc checks::feedback_noise_figures {output} {
    variable noise_low
    variable noise_high
    set figures [sizing::figures $output]
    set result [dict create]
    foreach {end wanted} [list low $noise_low high $noise_high] {
        set frequency [checks::number ${end}_frequency [sizing::figure $figures ${end}_frequency]]
        if {abs($frequency - $wanted) > 1e-6 * $wanted} {
            return -code error [format "checks: the feedback noise was read at %g Hz, not %g Hz" $frequency $wanted]
        }
        set density [checks::number ${end}_density [sizing::figure $figures ${end}_density]]
        if {!($density > 0)} {
            return -code error [format "checks: the feedback noise at %g Hz is %g A/rtHz" $wanted $density]
        }
        dict set result $end [expr {$density ** 2}]
    }

    # Forward current: the source current at VDS = 0 less the one with the drain a swing below
    set zero [checks::number zero_current [sizing::figure $figures zero_current]]
    set swing [checks::number swing_current [sizing::figure $figures swing_current]]
    set forward [expr {$zero - $swing}]
    if {!($forward > 0)} {
        return -code error "checks: the feedback PMOS carries no forward current: $zero A at VDS = 0 and $swing A a swing below"
    }
    dict set result forward $forward
    dict set result resistance [checks::number r_feedback [sizing::figure $figures r_feedback]]
    return $result
}

# Sizing figures: 4kT/Rf, and 2q(If + Ir) with If = Ir = the forward current at VDS = 0
proc checks::feedback_noise_sizing {design forward} {
    return [dict create thermal [expr {4 * [sizing::kt 27] / [sizing::feedback_at $design tt 27]}] \
        shot [expr {4 * $sizing::charge * $forward}]]
}
