# Pelgrom constants of the 5 V devices

set mismatch_folder [file dirname [file normalize [info script]]]
foreach part {spice table fit mismatch_deck} {
    source [file join $mismatch_folder $part.tcl]
}

namespace eval mismatch {
    variable root [file dirname $::mismatch_folder]
    variable generator "sizing/mismatch.tcl (make characterise)"

    # Decks: device, study, finger W, L, fingers, m, seed
    variable sets {
        pfet single 1 0.5 1 1 11
        pfet single 2 1 1 1 12
        pfet single 4 2 1 1 13
        pfet single 6 5 1 1 14
        pfet single 20 5 1 1 15
        pfet single 40 10 1 1 16
        nfet single 1 0.5 1 1 21
        nfet single 2 1 1 1 22
        nfet single 4 2 1 1 23
        nfet single 6 5 1 1 24
        nfet single 20 5 1 1 25
        nfet single 40 10 1 1 26
        pfet fingers 5 2 4 1 31
        nfet fingers 5 2 4 1 32
        pfet multiplier 5 2 1 4 41
        nfet multiplier 5 2 1 4 42
    }
    variable count 200

    variable columns {device study w l fingers multiplier area samples seed vov_low vov_high
        sigma_dvt sigma_dvt_error mean_dvt sigma_dbeta sigma_dbeta_error mean_dbeta correlation}
    variable units {- - um um 1 1 um2 1 1 V V mV mV mV % % % 1}
    variable fit_columns {device areas samples a_vt a_vt_error a_vt_pair a_vt_pair_error chi_square_vt
        a_beta a_beta_error a_beta_pair a_beta_pair_error chi_square_beta worst_area worst_deviation
        fingers_ratio multiplier_ratio}
    variable fit_units {- 1 1 mV*um mV*um mV*um mV*um 1 %*um %*um %*um %*um 1 um2 % 1 1}
}

# Drawn gate area of one side of a pair
proc mismatch::area {w l fingers multiplier} {
    return [expr {$w * $l * $fingers * $multiplier}]
}

# Table row of one deck, the unit that CI reruns
proc mismatch::row {device study w l fingers multiplier seed {samples {}}} {
    variable count
    if {$samples eq ""} {
        set samples $count
    }
    if {$study ni {single fingers multiplier}} {
        return -code error "mismatch: unknown study '$study'"
    }
    set spec [dict create device $device w $w l $l fingers $fingers multiplier $multiplier \
        count $samples seed $seed]
    set folder mismatch/$device-$study-${w}x$l-$seed
    lassign [mismatch::parse [sizing::run $folder [mismatch::deck $spec]] $samples] thresholds factors overdrives
    lassign [sizing::sigma $thresholds] sigma_vt error_vt mean_vt
    lassign [sizing::sigma $factors] sigma_beta error_beta mean_beta
    set row [list $device $study $w $l $fingers $multiplier [mismatch::area $w $l $fingers $multiplier] \
        $samples $seed {*}$overdrives]
    foreach value [list $sigma_vt $error_vt $mean_vt] {
        lappend row [expr {1e3 * $value}]
    }
    foreach value [list $sigma_beta $error_beta $mean_beta] {
        lappend row [expr {1e2 * $value}]
    }
    lappend row [mismatch::correlation $thresholds $factors]
    return $row
}

# Sample correlation of two lists
proc mismatch::correlation {xs ys} {
    lassign [sizing::sigma $xs] sx - mx
    lassign [sizing::sigma $ys] sy - my
    if {$sx == 0 || $sy == 0} {
        return 0.0
    }
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sum / ([llength $xs] - 1) / $sx / $sy}]
}

# Field of a row by column name
proc mismatch::field {row name} {
    variable columns
    set index [lsearch -exact $columns $name]
    if {$index < 0 || [llength $row] != [llength $columns]} {
        return -code error "mismatch: no column $name in row '$row'"
    }
    return [lindex $row $index]
}

# Pelgrom fit of one device over its single-instance rows, with the two studies against the law
proc mismatch::fit {rows device} {
    set areas {}
    set counts {}
    set sigmas_vt {}
    set sigmas_beta {}
    set studies {}
    foreach row $rows {
        if {[mismatch::field $row device] ne $device} {
            continue
        }
        set study [mismatch::field $row study]
        if {$study ne "single"} {
            dict set studies $study $row
            continue
        }
        lappend areas [mismatch::field $row area]
        lappend counts [mismatch::field $row samples]
        lappend sigmas_vt [mismatch::field $row sigma_dvt]
        lappend sigmas_beta [mismatch::field $row sigma_dbeta]
    }
    if {[llength $areas] == 0} {
        return -code error "mismatch: no single-instance rows of $device"
    }
    lassign [sizing::pelgrom $areas $sigmas_vt $counts] pair_vt error_vt chi_vt
    lassign [sizing::pelgrom $areas $sigmas_beta $counts] pair_beta error_beta chi_beta

    # Area whose sigma strays furthest from the law
    set deviations {}
    foreach area $areas sigma $sigmas_vt {
        lappend deviations [expr {abs($sigma * sqrt($area) / $pair_vt - 1.0)}]
    }
    set worst [sizing::extreme $deviations greatest]

    # Finger and multiplier studies as ratios to the law at their drawn area
    set ratios {}
    foreach study {fingers multiplier} {
        if {![dict exists $studies $study]} {
            return -code error "mismatch: no $study row of $device"
        }
        set row [dict get $studies $study]
        lappend ratios [expr {[mismatch::field $row sigma_dvt] * sqrt([mismatch::field $row area]) / $pair_vt}]
    }

    set root2 [expr {sqrt(2.0)}]
    return [list $device [llength $areas] [tcl::mathop::+ {*}$counts] \
        [expr {$pair_vt / $root2}] [expr {$error_vt / $root2}] $pair_vt $error_vt $chi_vt \
        [expr {$pair_beta / $root2}] [expr {$error_beta / $root2}] $pair_beta $error_beta $chi_beta \
        [lindex $areas $worst] [expr {1e2 * [lindex $deviations $worst]}] {*}$ratios]
}

# Global model parameters of the kit
proc mismatch::kit_file {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error "mismatch: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
}

# Kit's own threshold constant of one device in mV um, from its global model parameters
proc mismatch::kit_constant {path device} {
    set model [mismatch::model $device]
    if {![file readable $path]} {
        return -code error "mismatch: no kit parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^\\+?\\s*sw_mm_vth0_$model\\s*=\\s*(\[^\\s;\]*)" $text]
    if {[llength $found] != 2} {
        return -code error "mismatch: $path sets sw_mm_vth0_$model [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "mismatch: $path gives '$value' for sw_mm_vth0_$model"
    }
    return [expr {1e3 * $value}]
}

# Rows of a committed per-area table, refused when a column is missing
proc mismatch::read_rows {path} {
    variable columns
    set table [sizing::read_table $path]
    set found [list {*}[dict get $table columns]]
    if {$found ne [list {*}$columns]} {
        return -code error "mismatch: $path has columns '$found', not '[list {*}$columns]'"
    }
    return [dict get $table rows]
}

# Every deck, both fits and both tables
proc mismatch::main {} {
    variable root
    variable sets
    variable columns
    variable units
    variable fit_columns
    variable fit_units
    variable generator
    variable count

    set rows {}
    set total [expr {[llength $sets] / 7}]
    set index 0
    foreach {device study w l fingers multiplier seed} $sets {
        incr index
        set start [clock milliseconds]
        set row [mismatch::row $device $study $w $l $fingers $multiplier $seed]
        lappend rows $row
        puts [format "mismatch: %d/%d %s %s W %s L %s: sigma dVT %.4g mV, sigma dbeta %.4g %%, %.1f s" \
            $index $total $device $study $w $l [mismatch::field $row sigma_dvt] \
            [mismatch::field $row sigma_dbeta] [expr {([clock milliseconds] - $start) / 1e3}]]
    }
    set data [file join $root sizing data]
    sizing::write_table [file join $data mismatch.txt] \
        "Matched-pair mismatch of the 5 V devices, tt 27 C" $generator $columns $units $rows \
        [list "$count diode-connected pairs a deck, each side its own draw, differences side a less side b" \
            "sigma_dvt and sigma_dbeta are of the pair difference, each error is sigma / sqrt(2 (N - 1))"]

    set fits {}
    foreach device {pfet nfet} {
        set fit [mismatch::fit $rows $device]
        lappend fits $fit
        puts [format "mismatch: %s A_VT %.4g +- %.2g mV um per device, A_beta %.3g +- %.2g %% um, chi-square %.3g" \
            $device [lindex $fit 3] [lindex $fit 4] [lindex $fit 8] [lindex $fit 9] [lindex $fit 7]]
    }
    sizing::write_table [file join $data pelgrom.txt] \
        "Pelgrom constants of the 5 V devices, tt 27 C" $generator $fit_columns $fit_units $fits \
        [list "sigma = A_pair / sqrt(W L) over the single-instance areas, A = A_pair / sqrt(2) per device" \
            "ratios are sigma sqrt(area) / A_pair of the finger and m = 4 decks at their drawn area"]
    puts "mismatch: done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mismatch::main
}
