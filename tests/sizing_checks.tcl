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

    foreach {kind command tolerance} {"series ENC" enc_compare 0.20 gain gain_compare 0.05 peaking peaking_compare 0.03} {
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

    # A deck on a missing kit fails before ngspice runs
    global env root
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root build nokit]
    checktest::refused "device deck with the kit at nokit refused" "*no sky130A models*" {checks::device_deck $design}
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
    checktest::limits
    checktest::readers $design
}

checktest::main
