# Device table tests

source [file join $root sizing devices.tcl]

namespace eval devicetest {
    variable cases [file join $::root tests cases]
    variable table [file join $::root sizing data pfet_g5v0d10v5.txt]
}

# Expect a refusal whose message matches a pattern
proc devicetest::fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

proc devicetest::text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run one pfet deck of our own at the table's gate voltage; returns its printed figures
proc devicetest::direct {folder l w vgs analysis names} {
    set model [devices::model pfet]
    set lines [list "* direct $model check" {*}[sizing::header tt 27]]
    lappend lines "X1 d g 0 0 $model l=$l w=$w nf=1" "Vg g 0 dc [expr {-$vgs}] ac 1" \
        "Vd d 0 [expr {-$devices::drain}]" "H1 out 0 Vd 1" \
        ".option reltol=1e-6 abstol=1e-15 gmin=1e-15" .control "set numdgt=10" op
    lappend lines {*}[devices::echo gm "@m.x1.m$model\[gm\]"] {*}[devices::echo drain i(vd)]
    lappend lines {*}$analysis {*}$names .endc .end
    return [sizing::figures [sizing::run $folder $lines]]
}

# Every case, in a procedure so that no name meets the other test files
proc devicetest::main {} {
    puts "device tables: pfet tt 27 C rerun against the committed table"
    set stray [file join [pwd] bsim4v5.out]
    file delete $stray
    if {[catch {
        set committed [sizing::read_table $devicetest::table]
        set stored [sizing::select $committed {corner tt temp 27}]
        set rerun [devices::rows pfet tt 27]
        set differences [sizing::compare $devicetest::table {corner temp l w id} $rerun 1e-3]
    } message]} {
        report "pfet tt 27 C rerun equals the committed table" 0 $message
    } else {
        report "ngspice leaves no bsim4v5.out in the working directory" [expr {![file exists $stray]}] $stray
        report "pfet table has the script's columns and units" \
            [expr {[dict get $committed columns] eq [join $devices::columns] && [dict get $committed units] eq [join $devices::units]}] \
            "[dict get $committed columns] / [dict get $committed units]"
        if {[llength $rerun] != [llength $stored]} {
            lappend differences "[llength $rerun] rerun rows, [llength $stored] in the table"
        }
        report "pfet tt 27 C rerun equals the committed table ([llength $rerun] rows)" \
            [expr {[llength $differences] == 0}] [join [lrange $differences 0 4] "; "]
    }

    puts "device tables: gm/Id against a direct operating point"
    if {[catch {
        set conditions {corner tt temp 27 l 1 w 10 id 3e-6}
        set vgs [sizing::value $committed $conditions vgs]
        set figures [devicetest::direct devices_check_gm 1 10 $vgs {"ac dec 5 1e5 1e6"} \
            [list {*}[devices::echo gate imag(i(vg)\[5\])] {*}[devices::echo hertz real(frequency\[5\])]]]
        set capacitance [expr {abs([sizing::figure $figures gate]) / (2 * 3.141592653589793 * [sizing::figure $figures hertz])}]
        set table_cgg [sizing::value $committed $conditions cgg]
        set gm [sizing::figure $figures gm]

        # Take the pfet current as it leaves the drain into the held node
        set current [sizing::figure $figures drain]
        set table_id [sizing::value $committed $conditions id]
        set table_ratio [sizing::value $committed $conditions gm_id]
        set ratio [expr {$gm / $current}]
    } message]} {
        report "pfet gm/Id at L 1 um, W 10 um, 3 uA equals a direct run within 2 %" 0 $message
    } else {
        puts "  direct gm/Id [format %.4g $ratio] /V at [format %.4g $current] A, table $table_ratio /V at $table_id A"
        report "pfet current at L 1 um, W 10 um and the table's vgs is 3 uA within 1 %" \
            [expr {abs($current / $table_id - 1) < 0.01}] "direct $current A, table $table_id A"
        report "pfet gm/Id at L 1 um, W 10 um, 3 uA equals a direct run within 2 %" \
            [expr {abs($ratio / $table_ratio - 1) < 0.02}] "direct [format %.4g $ratio] /V, table $table_ratio /V"
        puts "  gate capacitance from the AC gate current [format %.4g $capacitance] F, table $table_cgg F"
        report "pfet Cgg at L 1 um, W 10 um, 3 uA equals the AC gate current at 1 MHz within 3 %" \
            [expr {abs($capacitance / $table_cgg - 1) < 0.03}] "AC [format %.4g $capacitance] F, table $table_cgg F"
    }

    puts "device tables: white noise against a direct noise run and the lecture's figure"
    if {[catch {
        set conditions {corner tt temp 27 l 4 w 10 id 7.5e-7}
        foreach column {vgs gm gm_id white flicker slope} {
            set noise_point($column) [sizing::value $committed $conditions $column]
        }

        # Read the total output noise at 1 MHz and take off the table's 1/f part
        set figures [devicetest::direct devices_check_noise 4 10 $noise_point(vgs) \
            {"noise v(out) Vg dec 5 10 1e6" "setplot noise1"} \
            [list {*}[devices::echo total onoise_spectrum\[25\]] {*}[devices::echo top frequency\[25\]] \
                {*}[devices::echo low onoise_spectrum\[0\]] {*}[devices::echo bottom frequency\[0\]]]]
        set gm [sizing::figure $figures gm]
        set frequency [sizing::figure $figures top]
        set power [expr {([sizing::figure $figures total] / $gm) ** 2 - $noise_point(flicker) / $frequency ** $noise_point(slope)}]
        set direct_white [expr {sqrt($power)}]

        # Take the white part off the total at 10 Hz to leave the 1/f part
        set low_frequency [sizing::figure $figures bottom]
        set direct_flicker [expr {([sizing::figure $figures low] / $gm) ** 2 - $noise_point(white) ** 2}]
        set table_flicker [expr {$noise_point(flicker) / $low_frequency ** $noise_point(slope)}]

        # Hand figure 4 k T n gamma / gm, n from the weakest-inversion row, IC from gm/Id
        set temp 27
        set gm_ids {}
        foreach row [sizing::select $committed {corner tt temp 27 l 4 w 10}] {
            lappend gm_ids [lindex $row [sizing::column $committed gm_id]]
        }
        set n [devices::slope_factor $gm_ids $temp]
        set thermal [expr {$sizing::boltzmann * ($temp + 273.15) / $sizing::charge}]
        set x [expr {$n * $thermal * $noise_point(gm_id)}]
        set ic [expr {((2.0 / $x - 1) ** 2 - 1) / 4}]
        set f [expr {0.5 + $ic / 6.0 / (0.25 * (sqrt(1 + 4 * $ic) + 1) ** 2)}]
        set hand [expr {4 * $sizing::boltzmann * ($temp + 273.15) * $n * $f / $noise_point(gm)}]
        set excess [expr {$noise_point(white) ** 2 / $hand}]
    } message]} {
        report "pfet white density at L 4 um, 0.75 uA equals a direct noise run within 2 %" 0 $message
    } else {
        puts [format "  white: direct %.4g V/rtHz, table %.4g V/rtHz, hand %.4g V/rtHz (n %.3f, IC %.3f, F %.3f), Gamma %.3f" \
            $direct_white $noise_point(white) [expr {sqrt($hand)}] $n $ic $f $excess]
        report "pfet white density at L 4 um, 0.75 uA equals a direct noise run within 2 %" \
            [expr {abs($direct_white / $noise_point(white) - 1) < 0.02}] \
            "direct [format %.4g $direct_white], table $noise_point(white) V/rtHz"
        report "pfet 1/f density at L 4 um, 0.75 uA, 10 Hz equals a direct noise run within 2 %" \
            [expr {abs($direct_flicker / $table_flicker - 1) < 0.02}] \
            [format "direct %.4g, table %.4g V^2/Hz at %g Hz" $direct_flicker $table_flicker $low_frequency]
        report "pfet excess noise factor at L 4 um, 0.75 uA lies within 0.7 to 1.4" \
            [expr {$excess >= 0.7 && $excess <= 1.4}] \
            [format "Gamma %.3f: table %.4g V/rtHz, hand %.4g V/rtHz at n %.3f, IC %.3f, F %.3f" \
                $excess $noise_point(white) [expr {sqrt($hand)}] $n $ic $f]
    }

    puts "device tables: the plan's 400/1 um pfet at 100 uA"
    if {[catch {lindex [devices::rows pfet tt 27 {{1 400 1e-4}}] 0} row]} {
        report "pfet 400/1 um at 100 uA runs" 0 $row
    } else {
        foreach {name index expected tolerance} {
            "gm 1.53 mS" 9 1.53e-3 0.05
            "Cgg 0.73 pF" 12 0.73e-12 0.05
            "white 2.5 nV/rtHz" 13 2.5e-9 0.05
            "1/f slope 0.88" 16 0.88 0.02
            "1/f corner 27 kHz" 17 27e3 0.2
        } {
            set value [lindex $row $index]
            report "pfet 400/1 um at 100 uA: $name within [expr {round(100 * $tolerance)}] %" \
                [expr {abs($value / $expected - 1) <= $tolerance}] "reads $value"
        }
    }

    puts "device tables: saturation margin"
    report "vdsat 0.899 V at VDS 1 V is saturated" [expr {[devices::saturated 1.0 0.899] eq "yes"}] [devices::saturated 1.0 0.899]
    report "vdsat 0.901 V at VDS 1 V is not saturated" [expr {[devices::saturated 1.0 0.901] eq "no"}] [devices::saturated 1.0 0.901]
    devicetest::fails "vdsat of zero refused" {devices::saturated 1.0 0} "*not a positive number*"
    devicetest::fails "garbled vdsat refused" {devices::saturated 1.0 0.5V} "*not a positive number*"

    puts "device tables: current match between the passes"
    report "current 0.09 % high matches" [devices::matched test 1e-6 1.0009e-6] ""
    report "current 0.09 % low matches" [devices::matched test 1e-6 0.9991e-6] ""
    devicetest::fails "current 0.11 % high refused" {devices::matched test 1e-6 1.0011e-6} "*expected 1e-6 A*"
    devicetest::fails "current 0.11 % low refused" {devices::matched test 1e-6 0.9989e-6} "*expected 1e-6 A*"
    devicetest::fails "current of the wrong sign refused" {devices::matched test 1e-6 -1e-6} "*expected 1e-6 A*"
    devicetest::fails "current of nan refused" {devices::matched test 1e-6 nan} "*not a number*"

    puts "device tables: white noise, 1/f fit and corner"
    report "white density of 3 and 4 pA/rtHz at 1 mS is 5 nV/rtHz" \
        [expr {abs([devices::white {3e-12 4e-12} 1e-3] / 5e-9 - 1) < 1e-9}] [devices::white {3e-12 4e-12} 1e-3]
    devicetest::fails "negative white density refused" {devices::white {3e-12 -4e-12} 1e-3} "*negative or not a number*"
    devicetest::fails "nan white density refused" {devices::white {3e-12 -nan} 1e-3} "*negative or not a number*"
    devicetest::fails "zero white density refused" {devices::white {0 0} 1e-3} "*no white noise*"
    devicetest::fails "white density at zero gm refused" {devices::white {3e-12} 0} "*gm*"
    set frequencies {1 10 100 1000}
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {1e-3 * sqrt(2e-12 / $frequency ** 0.88)}]
    }
    lassign [devices::flicker $frequencies $densities 1e-3] slope flicker
    report "1/f fit recovers slope 0.88 and 2e-12 V^2/Hz" \
        [expr {abs($slope - 0.88) < 1e-9 && abs($flicker / 2e-12 - 1) < 1e-9}] "$slope $flicker"
    devicetest::fails "garbled 1/f density refused" {devices::flicker {1 10 100} {1e-9 abc 1e-10} 1e-3} "*not a number*"
    report "1/f corner of 1e-12 V^2/Hz, slope 0.88 at 10 nV/rtHz" \
        [expr {abs([devices::corner 1e-12 0.88 1e-8] / 1e4 ** (1 / 0.88) - 1) < 1e-9}] [devices::corner 1e-12 0.88 1e-8]
    devicetest::fails "1/f corner of zero slope refused" {devices::corner 1e-12 0 1e-8} "*no 1/f corner*"

    puts "device tables: slope factor from the weakest-inversion row"
    set expected [expr {$sizing::charge / ($sizing::boltzmann * 300.15 * 20)}]
    set forward [devices::slope_factor {10 20 15} 27]
    set backward [devices::slope_factor {15 10 20} 27]
    report "slope factor takes the greatest gm/Id, listed second" [expr {abs($forward / $expected - 1) < 1e-12}] $forward
    report "slope factor takes the greatest gm/Id, listed last" [expr {abs($backward / $expected - 1) < 1e-12}] $backward

    puts "device tables: ngspice output"
    set servo [devicetest::text devices_servo.out]
    set case {{1 10 1e-6}}
    set points [devices::operating_points pfet $servo $case]
    set point [lindex $points 0]
    report "pfet operating point gives magnitudes" \
        [expr {[dict get $point vgs] > 1.03 && [dict get $point vds] > 0.99}] "vgs [dict get $point vgs], vds [dict get $point vds]"
    devicetest::fails "missing gm refused" {devices::operating_points pfet [string map {o1_gm o1_gx} $servo] $case} "*no figure o1_gm*"
    devicetest::fails "garbled gm refused" {devices::operating_points pfet [string map {1.7776900000e-05 -nan} $servo] $case} "*o1_gm has no number*"
    devicetest::fails "drain 2 mV off VDS refused" {devices::operating_points pfet [string map {-1.0000010000e+00 -1.0020000000e+00} $servo] $case} "*drain*"
    devicetest::fails "nfet reading of a pfet output refused" {devices::operating_points nfet $servo $case} "*drain*"
    set noise [devicetest::text devices_noise.out]
    set record [lindex [devices::noises pfet $noise $points] 0]
    report "noise output gives every white generator" [expr {[llength [dict get $record white]] == 12}] [dict get $record white]
    report "noise output gives 5 nV/rtHz over 1e-4 S" \
        [expr {abs([devices::white [dict get $record white] 1e-4] / 5e-9 - 1) < 1e-9}] [dict get $record white]
    devicetest::fails "summed current 0.2 % off refused" {devices::noises pfet [string map {total_id\ =\ 1.0000000000e-06 total_id\ =\ 1.0020000000e-06} $noise] $points} "*summed drain current*"
    devicetest::fails "summed current of the wrong sign refused" {devices::noises nfet $noise $points} "*summed drain current*"
    devicetest::fails "single current 0.2 % off refused" {devices::noises pfet [string map {p1_id\ =\ 1.0000200000e-06 p1_id\ =\ 1.0020000000e-06} $noise] $points} "*case 1 drain current*"
    devicetest::fails "nan drain noise refused" {devices::noises pfet [string map {n1_id\ =\ 3.0000000000e-13 n1_id\ =\ -nan} $noise] $points} "*n1_id has no number*"
    devicetest::fails "missing 1/f point refused" {devices::noises pfet [string map {n1_f30 n1_g30} $noise] $points} "*no figure n1_f30*"
    devicetest::fails "empty ngspice output refused" {devices::noises pfet "" $points} "*no figure*"

    puts "device tables: tables and kit"
    devicetest::fails "missing table refused" {sizing::read_table [file join $devicetest::cases devices_missing.txt]} "*no table*"
    devicetest::fails "table with a nan white density refused" {sizing::read_table [file join $devicetest::cases devices_garbled.txt]} "*'-nan' for white*"
    devicetest::fails "table row with nan refused when written" \
        {sizing::write_table [file join $::root build test-devices nan.txt] title generator {a b} {- V} {{x nan}}} "*not a number*"
    devicetest::fails "table row with inf refused when written" \
        {sizing::write_table [file join $::root build test-devices inf.txt] title generator {a b} {- V} {{x inf}}} "*not a number*"
    devicetest::fails "unknown kit device refused" {devices::model nokit} "*unknown device type 'nokit'*"
}

devicetest::main
