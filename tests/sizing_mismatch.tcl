# Mismatch constant tests

source [file join $root sizing mismatch.tcl]

# Expect an error whose message holds a pattern
proc mismatch_refused {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

proc mismatch_case {name} {
    global root
    return [file join $root tests cases $name]
}

# Row of the per-area table with sigma = A_pair / sqrt(area) times a factor
proc mismatch_synthetic {device study area samples factor {fingers 1} {multiplier 1}} {
    set sigma [expr {$factor * 10.0 / sqrt($area)}]
    set w [expr {double($area) / $fingers / $multiplier}]
    return [list $device $study $w 1 $fingers $multiplier $area $samples 1 0.25 0.5 \
        $sigma 0.1 0 [expr {$sigma / 20.0}] 0.01 0 -1]
}

# Single rows at the given areas and deviations, plus both study rows
proc mismatch_rows {areas {factors {}} {samples 200}} {
    set rows {}
    foreach area $areas factor $factors {
        if {$factor eq ""} {
            set factor 1.0
        }
        lappend rows [mismatch_synthetic pfet single $area $samples $factor]
    }
    lappend rows [mismatch_synthetic pfet fingers 40 200 1.0 4] [mismatch_synthetic pfet multiplier 40 200 2.0 1 4]
    return $rows
}

puts "mismatch deck rerun"
set data [file join $root sizing data]
if {[catch {mismatch::read_rows [file join $data mismatch.txt]} committed]} {
    report "committed mismatch table reads" 0 $committed
} else {
    set rows [sizing::select [sizing::read_table [file join $data mismatch.txt]] {device pfet study single area 8}]
    if {[llength $rows] != 1} {
        report "pfet deck at 8 um2 reruns to its committed row" 0 "[llength $rows] committed rows at 8 um2"
    } elseif {[catch {
        set row [mismatch::row pfet single {*}[lrange [lindex $rows 0] 2 5] [lindex $rows 0 8]]
        sizing::compare [file join $data mismatch.txt] {device study w l seed} [list $row] 1e-5
    } differences]} {
        report "pfet deck at 8 um2 reruns to its committed row" 0 $differences
    } else {
        report "pfet deck at 8 um2 reruns to its committed row" [expr {[llength $differences] == 0}] [join $differences "; "]
    }
}

puts "mismatch against the kit"
if {[catch {sizing::read_table [file join $data pelgrom.txt]} fits]} {
    report "committed Pelgrom table reads" 0 $fits
} else {
    foreach device {pfet nfet} {
        if {[catch {
            set kit [mismatch::kit_constant [mismatch::kit_file] $device]
            set fitted [sizing::value $fits [list device $device] a_vt]
            set error [sizing::value $fits [list device $device] a_vt_error]
            set pair [sizing::value $fits [list device $device] a_vt_pair]
            set fingers [sizing::value $fits [list device $device] fingers_ratio]
            set multiplier [sizing::value $fits [list device $device] multiplier_ratio]
        } message]} {
            report "$device A_VT against the kit" 0 $message
            continue
        }

        # Band of four fit uncertainties, which must stay well inside a factor of sqrt(2)
        set band [expr {4.0 * $error}]
        report "$device A_VT within four fit uncertainties of the kit" \
            [expr {abs($fitted - $kit) <= $band && $band < 0.1 * $kit}] "fit $fitted +- $error mV um, kit $kit"
        report "$device pair constant is sqrt(2) per device" [expr {abs($pair - sqrt(2.0) * $fitted) < 1e-4 * $pair}] \
            "pair $pair, device $fitted"
        report "$device four fingers follow the area law" [expr {$fingers > 0.8 && $fingers < 1.2}] $fingers
        report "$device m = 4 shows one unit's sigma, twice the law" [expr {$multiplier > 1.6 && $multiplier < 2.4}] $multiplier
    }
}
mismatch_refused "kit file without the device refused" "*sets sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 0 times*" \
    {mismatch::kit_constant [mismatch_case mismatch_global_nokit.spice] pfet}
mismatch_refused "garbled kit constant refused" "*gives '1.2x0e-02'*" \
    {mismatch::kit_constant [mismatch_case mismatch_global_garbled.spice] pfet}
mismatch_refused "kit constant set twice refused" "*2 times, not once*" \
    {mismatch::kit_constant [mismatch_case mismatch_global_twice.spice] pfet}
mismatch_refused "missing kit file refused" "*no kit parameter file*" \
    {mismatch::kit_constant [mismatch_case mismatch_global_none.spice] nfet}
mismatch_refused "unknown device refused" "*unknown device 'nokit'*" \
    {mismatch::kit_constant [mismatch::kit_file] nokit}
report "nfet constant read from the kit case" \
    [expr {abs([mismatch::kit_constant [mismatch_case mismatch_global_twice.spice] nfet] - 8.2) < 1e-9}] ""

puts "mismatch signs"

# Differences of one pair without mismatch, threshold in mV and current factor in %
proc mismatch_planted {name spec} {
    set spec [dict merge {count 1 mismatch 0} $spec]
    if {[catch {
        set output [sizing::run test-mismatch/$name [mismatch::deck $spec]]
        lassign [mismatch::parse $output 1] thresholds factors
    } message]} {
        return -code error $message
    }
    return [list [expr {1e3 * [lindex $thresholds 0]}] [expr {1e2 * [lindex $factors 0]}]]
}

foreach device {pfet nfet} {
    foreach offsets {{0.005 0} {0 0.005}} expected {5.0 -5.0} {
        set name "$device series source [join $offsets /] V reads $expected mV"
        if {[catch {mismatch_planted $device-offset [list device $device w 20 l 2 offsets $offsets]} read]} {
            report $name 0 $read
        } else {
            report $name [expr {abs([lindex $read 0] - $expected) < 0.01 && abs([lindex $read 1]) < 1e-3}] $read
        }
    }
    foreach scales {{1.02 1} {1 1.02}} expected {2.0 -2.0} {
        set name "$device widths [join $scales /] read $expected % on beta"
        if {[catch {mismatch_planted $device-scale [list device $device w 20 l 2 scales $scales]} read]} {
            report $name 0 $read
        } else {
            report $name [expr {abs([lindex $read 1] - $expected) < 0.15}] $read
        }
    }

    # Kit's own delvto raises an NMOS threshold and lowers a PMOS one, and the shortest length reads low
    set expected [expr {$device eq "nfet" ? 10.0 : -10.0}]
    foreach {w l} {1 0.5 2 1 4 2 6 5 20 5 40 10} {
        set name "$device delvto 10 mV reads $expected mV within 1 % at W $w L $l"
        if {[catch {mismatch_planted $device-shift [list device $device w $w l $l shifts {0.01 0}]} read]} {
            report $name 0 $read
        } else {
            report $name [expr {abs([lindex $read 0] - $expected) < 0.01 * abs($expected)}] $read
        }
    }
}
mismatch_refused "delvto shift with mismatch on refused" "*needs mismatch 0*" \
    {mismatch::deck {device nfet w 1 l 1 mismatch 1 shifts {0.01 0}}}

puts "mismatch extraction"
set output [case_text mismatch_output_good.txt]
lassign [mismatch::parse $output 2] thresholds factors overdrives
report "hand case: dVT 8 mV and dbeta 2 % from 6 and 4 mV at 0.2 and 0.4 V" \
    [expr {abs([lindex $thresholds 0] - 0.008) < 1e-12 && abs([lindex $factors 0] - 0.02) < 1e-12}] "$thresholds $factors"
report "hand case: equal differences read as threshold alone" \
    [expr {abs([lindex $thresholds 1] + 0.003) < 1e-12 && [lindex $factors 1] == 0}] "$thresholds $factors"
report "hand case: mean overdrives 0.225 and 0.425 V" \
    [expr {abs([lindex $overdrives 0] - 0.225) < 1e-12 && abs([lindex $overdrives 1] - 0.425) < 1e-12}] $overdrives
mismatch_refused "missing figure refused" "*no figure ohigh_2*" {mismatch::parse [case_text mismatch_output_missing.txt] 2}
mismatch_refused "garbled figure refused" "*dhigh_1 has no number*" {mismatch::parse [case_text mismatch_output_garbled.txt] 2}
mismatch_refused "flat overdrive refused" "*pair 2 has overdrives*" {mismatch::parse [case_text mismatch_output_flat.txt] 2}
mismatch_refused "extra pair refused" "*9 figures printed for 2 pairs*" {mismatch::parse [case_text mismatch_output_extra.txt] 2}
mismatch_refused "empty output refused" "*no figure dlow_1*" {mismatch::parse [case_text mismatch_output_empty.txt] 2}
mismatch_refused "ngspice error line fails the run" "*reported 'Error:*" \
    {sizing::run test-mismatch/error [list "* error line" "V1 a 0 1" "R1 a 0 1k" ".control" "op" \
        "let x = nowhere + 1" ".endc" ".end"]}
mismatch_refused "zero width refused" "*w '0' is not a positive size*" {mismatch::deck {device nfet w 0 l 1}}
mismatch_refused "fractional count refused" "*count '1.5' is not a positive integer*" {mismatch::deck {device nfet w 1 l 1 count 1.5}}
mismatch_refused "one offset refused" "*offsets '0.005' is not two numbers*" {mismatch::deck {device nfet w 1 l 1 offsets 0.005}}
mismatch_refused "unknown study refused" "*unknown study 'nokit'*" {mismatch::row nfet nokit 1 1 1 1 1}

puts "mismatch fit"
set five {0.5 2 8 30 100}
lassign [mismatch::fit [mismatch_rows $five] pfet] - areas samples a_vt - a_vt_pair
report "five areas accepted, A_VT 10/sqrt(2) per device" \
    [expr {$areas == 5 && $samples == 1000 && abs($a_vt - 10.0 / sqrt(2.0)) < 1e-9 && abs($a_vt_pair - 10.0) < 1e-9}] \
    "$areas $samples $a_vt $a_vt_pair"
mismatch_refused "four areas refused" "*4 distinct gate areas*" {mismatch::fit [mismatch_rows [lrange $five 0 3]] pfet}
mismatch_refused "five rows at four areas refused" "*4 distinct gate areas*" {mismatch::fit [mismatch_rows {0.5 2 8 30 30}] pfet}
mismatch_refused "29 samples refused" "*29 samples*" {mismatch::fit [mismatch_rows $five {} 29] pfet}
report "30 samples accepted" [expr {![catch {mismatch::fit [mismatch_rows $five {} 30] pfet}]}] ""
mismatch_refused "device without rows refused" "*no single-instance rows of nfet*" {mismatch::fit [mismatch_rows $five] nfet}
mismatch_refused "missing study refused" "*no multiplier row of pfet*" \
    {mismatch::fit [lrange [mismatch_rows $five] 0 end-1] pfet}
set fit [mismatch::fit [mismatch_rows $five] pfet]
report "study ratios 1 and 2" [expr {abs([lindex $fit end-1] - 1.0) < 1e-9 && abs([lindex $fit end] - 2.0) < 1e-9}] $fit

# Worst area in both orders
foreach factors {{1.2 1 1 1 1.1} {1.1 1 1 1 1.2}} worst {0.5 100} {
    set fit [mismatch::fit [mismatch_rows $five $factors] pfet]
    report "worst area $worst of factors $factors" [expr {[lindex $fit 13] == $worst}] $fit
}

puts "mismatch tables"
mismatch_refused "missing table refused" "*no table*" {mismatch::read_rows [mismatch_case mismatch_table_none.txt]}
mismatch_refused "garbled table refused" "*has '6.2x807' for sigma_dvt*" {mismatch::read_rows [mismatch_case mismatch_table_garbled.txt]}
mismatch_refused "table without a column refused" "*has columns*" {mismatch::read_rows [mismatch_case mismatch_table_columns.txt]}
