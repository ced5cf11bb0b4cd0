# Sizing checks against simulation

source [file join $root sizing checks.tcl]

namespace eval checktest {
    variable codes {0 1 2 3}
    variable points {{tt 27} {ff 85}}
}

# Expect a script to run, and report its result or message
proc checktest::runs {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 0}] $message
}

# Expect a script to fail with a message that matches a pattern
proc checktest::refused {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

proc checktest::seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Report a check whose script prints its figures and returns the comparison
proc checktest::check {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 0}] $message
}

# Check 1: input device
proc checktest::device {design} {
    checktest::check "input device at the pair current: gm and white density within 10 % of the pfet table" {
        set start [clock milliseconds]
        set id [dict get $design pair_current]
        set pair [dict get $design pair]
        set output [sizing::run checks_device [checks::device_deck $design]]
        set measured [checks::device_figures $output $id]
        set expected [sizing::device_at pfet tt 27 [dict get $pair l] [dict get $pair w] $id]
        puts [format "    W %g um, L %g um, %.0f uA: gm %.4f mS from the deck, %.4f mS from the table; white %.4f and %.4f nV/rtHz; %s s" \
            [dict get $pair w] [dict get $pair l] [expr {1e6 * $id}] [expr {1e3 * [dict get $measured gm]}] \
            [expr {1e3 * [dict get $expected gm]}] [expr {1e9 * [dict get $measured white]}] \
            [expr {1e9 * [dict get $expected white]}] [checktest::seconds $start]]
        checks::device_compare $measured $expected
    }
}

# Check 2: series ENC of the pair, and the refusal of a factor of 2 or of the root of 2
proc checktest::enc {design} {
    checktest::check "series ENC of the pair through a 1 us CR-RC within 20 % of the sizing's white and 1/f terms" {
        set start [clock milliseconds]
        set output [sizing::run checks_enc [checks::enc_deck $design]]
        set measured [checks::enc_figures $output $design]
        set expected [checks::enc_sizing $design]
        puts [format "    %.1f e- from the deck (%.2f uV rms over %.3f uV/e-, Ct %.3f pF), %.1f e- from the sizing (white %.1f, 1/f %.1f, Ct %.3f pF); %s s" \
            [dict get $measured enc] [expr {1e6 * [dict get $measured noise]}] [expr {1e6 * [dict get $measured gain]}] \
            [expr {1e12 * [dict get $measured ct]}] [dict get $expected enc] [dict get $expected white] \
            [dict get $expected flicker] [expr {1e12 * [dict get $expected ct]}] [checktest::seconds $start]]
        checks::enc_compare [dict get $measured enc] [dict get $expected enc]
    }
    foreach {label factor} [list twice 2.0 half 0.5 "root 2 times" [expr {sqrt(2)}] "over root 2" [expr {sqrt(0.5)}]] {
        checktest::refused "series ENC comparison refuses $label the sizing figure" "checks: series ENC, e- * off, tolerance 20 %" {
            checks::enc_compare [dict get $measured enc] [expr {$factor * [dict get $expected enc]}]
        }
    }
}

# Check 3: gain through the designed shaper
proc checktest::gain {design} {
    checktest::check "gain through the designed shaper at tt 27 C within 5 % of the sizing" {
        set start [clock milliseconds]
        set measured [checks::gain_figures [sizing::run checks_gain [checks::gain_deck $design]]]
        set expected [dict get $design gain_points "tt 27"]
        puts [format "    %.3f uV/e- from the deck, %.3f uV/e- from the sizing; %s s" $measured $expected [checktest::seconds $start]]
        checks::gain_compare $measured $expected
    }
}

# Check 4: peaking of every code, one deck
proc checktest::peaking {design} {
    variable codes
    set start [clock milliseconds]
    if {[catch {checks::peaking_figures [sizing::run checks_peaking [checks::peaking_deck $design $codes]] $codes} measured]} {
        foreach code $codes {
            report "PEAK code $code peaking at tt 27 C within 3 % of the sizing's schematic figure" 0 $measured
        }
        return
    }
    puts "    one deck for the four codes; [checktest::seconds $start] s"
    foreach code $codes {
        checktest::check "PEAK code $code peaking at tt 27 C within 3 % of the sizing's schematic figure" {
            set expected [dict get $design peaking_points "tt 27" $code schematic]
            puts [format "    code %d: %.4f us from the deck, %.4f us from the sizing" \
                $code [expr {1e6 * [dict get $measured $code]}] [expr {1e6 * $expected}]]
            checks::peaking_compare [dict get $measured $code] $expected
        }
    }
}

# Check 5: VWELL filter at two points
proc checktest::filter {design} {
    variable points
    foreach point $points {
        lassign $point corner temp
        checktest::check "VWELL filter at $corner $temp C within 3 dB of the sizing" {
            set start [clock milliseconds]
            set folder [string map {- m} "checks_filter_${corner}_$temp"]
            set measured [checks::filter_figures [sizing::run $folder [checks::filter_deck $design $corner $temp]]]
            set expected [sizing::filter_db $design well [dict get $design filters well_units] $corner $temp]
            puts [format "    %s %s C: %.1f dB from the deck, %.1f dB from the sizing; sections %.3f and %.3f Gohm against %s Gohm; %s s" \
                $corner $temp [dict get $measured attenuation] $expected [expr {1e-9 * [dict get $measured r_first]}] \
                [expr {1e-9 * [dict get $measured r_second]}] [join [lmap section [sizing::filter_sections $design well $corner $temp] {format %.3f [expr {1e-9 * [dict get $section noise]}]}] " and "] \
                [checktest::seconds $start]]
            checks::filter_compare [dict get $measured attenuation] $expected
        }
    }
}

# Check 6: open-loop gain of the CSA, and the refusal of twice and half the sizing figure
proc checktest::open_loop {design} {
    set expected [dict get $design a0 "tt 27"]
    checktest::check "open-loop gain of the CSA at tt 27 C within 30 % of the sizing's A0" {
        set start [clock milliseconds]
        set measured [checks::open_loop_figures [sizing::run checks_open_loop [checks::open_loop_deck $design]]]
        puts [format "    A0 %.0f from the deck at 10 Hz, %.0f from the sizing; |VDS| %s V; %s s" \
            [dict get $measured gain] $expected \
            [join [lmap {name vds} [dict get $measured vds] {format "%s %.3f" $name $vds}] ", "] \
            [checktest::seconds $start]]
        checks::open_loop_compare [dict get $measured gain] $expected
    }
    foreach {label factor} {twice 2.0 half 0.5} {
        checktest::refused "open-loop gain comparison refuses $label the sizing's A0" "checks: open-loop gain * off, tolerance 30 %" {
            checks::open_loop_compare [dict get $measured gain] [expr {$factor * $expected}]
        }
    }
}

# Check 7: feedback noise against 4kT/Rf and against the shot noise of its own forward current
proc checktest::feedback_noise {design} {
    set names [list "feedback PMOS noise at 10 and 100 kHz within 25 % of 4kT/Rf at 300.15 K" \
        "feedback PMOS noise at 10 and 100 kHz within 25 % of 2q(If + Ir) of its own forward current"]
    set start [clock milliseconds]
    if {[catch {checks::feedback_noise_figures [sizing::run checks_feedback_noise [checks::feedback_noise_deck $design]]} measured]} {
        foreach name $names {
            report $name 0 $measured
        }
        return
    }
    set expected [checks::feedback_noise_sizing $design [dict get $measured forward]]
    puts [format "    %.3g and %.3g A^2/Hz (%.3f and %.3f fA/rtHz) at 10 and 100 kHz from the deck, 1/gds %.4f Gohm" \
        [dict get $measured low] [dict get $measured high] [expr {1e15 * sqrt([dict get $measured low])}] \
        [expr {1e15 * sqrt([dict get $measured high])}] [expr {1e-9 * [dict get $measured resistance]}]]
    puts [format "    4kT/Rf %.3g A^2/Hz (%.3f fA/rtHz) for %.3f Gohm; 2q(If + Ir) %.3g A^2/Hz (%.3f fA/rtHz) for If = Ir = %.2f pA; %s s" \
        [dict get $expected thermal] [expr {1e15 * sqrt([dict get $expected thermal])}] \
        [expr {1e-9 * [sizing::feedback_at $design tt 27]}] [dict get $expected shot] \
        [expr {1e15 * sqrt([dict get $expected shot])}] [expr {1e12 * [dict get $measured forward]}] [checktest::seconds $start]]
    foreach name $names figure {thermal shot} reference {"4kT/Rf" "2q(If + Ir)"} {
        checktest::check $name {
            checks::feedback_noise_compare $measured [dict get $expected $figure] $reference
        }
    }
}

# Each comparison just inside and just past its tolerance, both ways, and with a garbled figure
proc checktest::limits {} {
    puts "  comparison limits"
    set table {gm 1e-3 white 2e-9}
    foreach name {gm white} {
        foreach {label factor ok} {"1.0999 times" 1.0999 1 "1.1001 times" 1.1001 0 "0.9001 times" 0.9001 1 "0.8999 times" 0.8999 0} {
            set measured [dict replace $table $name [expr {$factor * [dict get $table $name]}]]
            if {$ok} {
                checktest::runs "device $name $label the table accepted" {checks::device_compare $measured $table}
            } else {
                checktest::refused "device $name $label the table refused" "checks: * off, tolerance 10 %" \
                    {checks::device_compare $measured $table}
            }
        }
    }
    checktest::refused "device figures without white refused" "*white is missing*" {checks::device_compare {gm 1e-3} $table}
    checktest::refused "device gm garbled refused" "*gm from simulation is '1.2.3'*" {checks::device_compare {gm 1.2.3 white 2e-9} $table}

    foreach {kind command tolerance} {"series ENC" enc_compare 0.20 gain gain_compare 0.05 peaking peaking_compare 0.03
            "open-loop gain" open_loop_compare 0.30} {
        foreach {label factor ok} [list "just inside above" [expr {1 + 0.999 * $tolerance}] 1 \
                "just past above" [expr {1 + 1.001 * $tolerance}] 0 \
                "just inside below" [expr {1 - 0.999 * $tolerance}] 1 \
                "just past below" [expr {1 - 1.001 * $tolerance}] 0] {
            if {$ok} {
                checktest::runs "$kind $label its tolerance accepted" {checks::$command [expr {100 * $factor}] 100}
            } else {
                checktest::refused "$kind $label its tolerance refused" "checks: * off, tolerance *" \
                    {checks::$command [expr {100 * $factor}] 100}
            }
        }
        checktest::refused "$kind empty figure refused" "*from simulation is ''*" {checks::$command "" 100}
        checktest::refused "$kind figure nan refused" "*from simulation is 'nan'*" {checks::$command nan 100}
        checktest::refused "$kind sizing figure garbled refused" "*from the sizing is '1e'*" {checks::$command 100 1e}
        checktest::refused "$kind sizing figure 0 refused" "*from the sizing is 0*" {checks::$command 0 0}
    }

    foreach {label measured ok} {"2.99 dB above" 97.99 1 "3.01 dB above" 98.01 0 "2.99 dB below" 92.01 1 "3.01 dB below" 91.99 0} {
        if {$ok} {
            checktest::runs "filter $label the sizing accepted" {checks::filter_compare $measured 95}
        } else {
            checktest::refused "filter $label the sizing refused" "checks: attenuation * off, tolerance 3 dB" \
                {checks::filter_compare $measured 95}
        }
    }
    checktest::refused "filter figure garbled refused" "*from simulation is '9O'*" {checks::filter_compare 9O 95}
    checktest::refused "filter sizing figure missing refused" "*from the sizing is ''*" {checks::filter_compare 95 ""}

    set noise {low 1e-29 high 1e-29}
    foreach end {low high} {
        foreach {label factor ok} {"1.2499 times" 1.2499 1 "1.2501 times" 1.2501 0 "0.7501 times" 0.7501 1 "0.7499 times" 0.7499 0} {
            set measured [dict replace $noise $end [expr {$factor * [dict get $noise $end]}]]
            if {$ok} {
                checktest::runs "feedback noise at the $end end $label the expected accepted" \
                    {checks::feedback_noise_compare $measured 1e-29}
            } else {
                checktest::refused "feedback noise at the $end end $label the expected refused" "checks: noise at * off, tolerance 25 %" \
                    {checks::feedback_noise_compare $measured 1e-29}
            }
        }
    }
    checktest::refused "feedback noise without its high end refused" "*high end of the band is missing*" \
        {checks::feedback_noise_compare {low 1e-29} 1e-29}
    checktest::refused "feedback noise at the low end garbled refused" "*from simulation is '1e-29x'*" \
        {checks::feedback_noise_compare {low 1e-29x high 1e-29} 1e-29}
    checktest::refused "feedback noise expected figure empty refused" "*from the sizing is ''*" \
        {checks::feedback_noise_compare $noise ""}
}

# Replace or drop one printed figure of a saved output
proc checktest::edited {name figure value} {
    set text [case_text $name]
    if {$value eq ""} {
        set count [regsub -line "^$figure = .*\n" $text "" text]
    } else {
        set count [regsub -line "^$figure = .*$" $text "$figure = $value" text]
    }
    if {$count != 1} {
        return -code error "no figure $figure in $name"
    }
    return $text
}

# Saved outputs: read, and refused with a figure missing or garbled
proc checktest::readers {design} {
    puts "  printed figures"
    set id 8.8e-5
    checktest::runs "device output read" {checks::device_figures [case_text checks_device.out] $id}
    checktest::refused "device output without white refused" "*no figure white*" \
        {checks::device_figures [checktest::edited checks_device.out white ""] $id}
    checktest::refused "device output with gm nan refused" "*gm*" \
        {checks::device_figures [checktest::edited checks_device.out gm nan] $id}
    checktest::runs "device output 0.09 % off the pair current accepted" \
        {checks::device_figures [case_text checks_device.out] [expr {$id * 1.0009}]}
    checktest::refused "device output 0.11 % off the pair current refused" "*not the pair current*" \
        {checks::device_figures [case_text checks_device.out] [expr {$id * 1.0011}]}
    checktest::refused "device output read at 1 MHz refused" "*read at 1000000.0 Hz*" \
        {checks::device_figures [checktest::edited checks_device.out white_frequency 1000000.0] $id}

    checktest::runs "ENC output read" {checks::enc_figures [case_text checks_enc.out] $design}
    checktest::refused "ENC output without its noise refused" "*no figure onoise_total*" \
        {checks::enc_figures [checktest::edited checks_enc.out onoise_total ""] $design}
    checktest::refused "ENC output without the pair capacitance refused" "*no figure pair_c*" \
        {checks::enc_figures [checktest::edited checks_enc.out pair_c ""] $design}
    checktest::refused "ENC output with a garbled peak refused" "*pulse_top*" \
        {checks::enc_figures [checktest::edited checks_enc.out pulse_top 8.2e-4e] $design}
    checktest::refused "ENC output whose peak sits at its baseline refused" "*no pulse*" \
        {checks::enc_figures [checktest::edited checks_enc.out pulse_top -2.701686000e-10] $design}

    checktest::runs "gain output read" {checks::gain_figures [case_text checks_gain.out]}
    checktest::refused "gain output without its baseline refused" "*no figure pulse_base*" \
        {checks::gain_figures [checktest::edited checks_gain.out pulse_base ""]}
    checktest::refused "gain output with a rising pulse refused" "*no pulse in the min direction*" \
        {checks::gain_figures [checktest::edited checks_gain.out pulse_top 1.5179]}

    checktest::runs "peaking output read" {checks::peaking_figures [case_text checks_peaking.out] {0 1 2 3}}
    checktest::refused "peaking output without code 2's peak time refused" "*no figure code_2_at*" \
        {checks::peaking_figures [checktest::edited checks_peaking.out code_2_at ""] {0 1 2 3}}
    checktest::refused "peaking output with code 3's peak garbled refused" "*code_3_top*" \
        {checks::peaking_figures [checktest::edited checks_peaking.out code_3_top inf] {0 1 2 3}}

    checktest::runs "filter output read" {checks::filter_figures [case_text checks_filter.out]}
    checktest::refused "filter output without its attenuation refused" "*no figure attenuation*" \
        {checks::filter_figures [checktest::edited checks_filter.out attenuation ""]}
    checktest::refused "filter output with a garbled attenuation refused" "*attenuation*" \
        {checks::filter_figures [checktest::edited checks_filter.out attenuation 75.4dB]}
    checktest::refused "filter output with VWELL at 2.99 V refused" "*VWELL sits at 2.99 V*" \
        {checks::filter_figures [checktest::edited checks_filter.out vwell_dc 2.99]}
    checktest::refused "filter output with VWELL above AVDD refused" "*VWELL sits at 3.31 V*" \
        {checks::filter_figures [checktest::edited checks_filter.out vwell_dc 3.31]}
    checktest::runs "filter output with VWELL at 3.01 V read" \
        {checks::filter_figures [checktest::edited checks_filter.out vwell_dc 3.01]}
    checktest::refused "filter output read at 10 kHz refused" "*read at 10000.0 Hz*" \
        {checks::filter_figures [checktest::edited checks_filter.out filter_frequency 10000.0]}

    checktest::runs "open-loop output read" {checks::open_loop_figures [case_text checks_open_loop.out]}
    checktest::refused "open-loop output without its real part refused" "*no figure gain_real*" \
        {checks::open_loop_figures [checktest::edited checks_open_loop.out gain_real ""]}
    checktest::refused "open-loop output with a garbled imaginary part refused" "*gain_imag*" \
        {checks::open_loop_figures [checktest::edited checks_open_loop.out gain_imag 0.24j]}
    checktest::refused "open-loop output without the PMOS cascode's vdsat refused" "*no figure pcas_out_vdsat*" \
        {checks::open_loop_figures [checktest::edited checks_open_loop.out pcas_out_vdsat ""]}
    checktest::refused "open-loop output with a gain that does not invert refused" "*does not invert IN*" \
        {checks::open_loop_figures [checktest::edited checks_open_loop.out gain_real 4.546705928e+03]}
    checktest::refused "open-loop output read at 100 Hz refused" "*read at 100 Hz*" \
        {checks::open_loop_figures [checktest::edited checks_open_loop.out gain_frequency 100.0]}

    # Saturation: each side's load and the IN device 0.101 V and 0.099 V above vdsat
    set saved [sizing::figures [case_text checks_open_loop.out]]
    foreach name {load_out load_diode in} {
        set vdsat [sizing::figure $saved ${name}_vdsat]
        checktest::runs "open-loop output with $name 0.101 V above vdsat read" \
            {checks::open_loop_figures [checktest::edited checks_open_loop.out ${name}_vds [expr {$vdsat + 0.101}]]}
        checktest::refused "open-loop output with $name 0.099 V above vdsat refused" "*$name is not saturated*" \
            {checks::open_loop_figures [checktest::edited checks_open_loop.out ${name}_vds [expr {$vdsat + 0.099}]]}
    }

    checktest::runs "feedback noise output read" {checks::feedback_noise_figures [case_text checks_feedback_noise.out]}
    checktest::refused "feedback noise output without its high density refused" "*no figure high_density*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out high_density ""]}
    checktest::refused "feedback noise output with a garbled low density refused" "*low_density*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out low_density 3.42e-15A]}
    checktest::refused "feedback noise output with a zero density refused" "*at 10000 Hz is 0 A/rtHz*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out low_density 0.0]}
    checktest::refused "feedback noise output read at 1 kHz refused" "*read at 1000 Hz*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out low_frequency 1000.0]}
    checktest::refused "feedback noise output without the current at VDS = 0 refused" "*no figure zero_current*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out zero_current ""]}
    checktest::refused "feedback noise output with the forward current reversed refused" "*no forward current*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out swing_current 2.807782305e-11]}
    checktest::refused "feedback noise output without 1/gds refused" "*no figure r_feedback*" \
        {checks::feedback_noise_figures [checktest::edited checks_feedback_noise.out r_feedback ""]}

    # A deck on a missing kit fails before ngspice runs
    global env root
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root build nokit]
    checktest::refused "device deck with the kit at nokit refused" "*no sky130A models*" {checks::device_deck $design}
    checktest::refused "open-loop deck with the kit at nokit refused" "*no sky130A models*" {checks::open_loop_deck $design}
    checktest::refused "feedback noise deck with the kit at nokit refused" "*no sky130A models*" {checks::feedback_noise_deck $design}
    set env(PDK_ROOT) $saved
}

proc checktest::main {} {
    global root
    puts "  sizing of the targets table"
    set start [clock milliseconds]
    set design {}
    checktest::check "sizing of the targets table for the checks" {
        set design [sizing::size [file join $root sizing targets.txt]]
        puts "    sized in [checktest::seconds $start] s"
    }
    puts "  input device"
    checktest::device $design
    puts "  series ENC of the pair"
    checktest::enc $design
    puts "  gain through the designed shaper"
    checktest::gain $design
    puts "  peaking of every PEAK code"
    checktest::peaking $design
    puts "  VWELL filter"
    checktest::filter $design
    puts "  open-loop gain of the CSA"
    checktest::open_loop $design
    puts "  feedback noise"
    checktest::feedback_noise $design
    checktest::limits
    checktest::readers $design
}

checktest::main
