# Sizing report tables

namespace eval sizing {
    # Points of the report: nominal, slow and cold, fast and hot
    variable report_points {{tt 27} {ss -20} {ff 85}}
}

# One table row of cells
proc sizing::row {cells} {
    return "| [join $cells { | }] |"
}

# Print the ENC, current, gain, peaking and PSRR tables
proc sizing::print_report {design} {
    variable report_points
    variable codes
    set keys {}
    foreach point $report_points {
        lappend keys [sizing::point_key {*}$point]
    }
    set heads [list]
    foreach key $keys {
        lappend heads "[lindex $key 0] [lindex $key 1] C"
    }

    # ENC per term
    puts "\nENC per term, e- rms at 2 pF (last column with the leakage at tt 27 C)"
    puts [sizing::row [list term {*}$heads "tt 27 C, leakage"]]
    puts [sizing::row [lrepeat [expr {[llength $keys] + 2}] ---]]
    set names [dict keys [dict get $design leak_points "tt 27" terms]]
    foreach name $names {
        set cells [list $name]
        foreach key $keys {
            set terms [dict get $design enc_points $key terms]
            lappend cells [expr {[dict exists $terms $name] ? [format %.1f [dict get $terms $name]] : "-"}]
        }
        lappend cells [format %.1f [dict get $design leak_points "tt 27" terms $name]]
        puts [sizing::row $cells]
    }

    # Currents per branch at every point
    set every {}
    set columns {}
    foreach point [sizing::points] {
        lappend every [sizing::point_key {*}$point]
        lappend columns "[lindex $point 0] [lindex $point 1] C"
    }
    puts "\nAVDD current per branch, uA"
    puts [sizing::row [list branch {*}$columns]]
    puts [sizing::row [lrepeat [expr {[llength $every] + 1}] ---]]
    foreach name [dict keys [dict get $design current_points "tt 27"]] {
        set cells [list $name]
        foreach key $every {
            lappend cells [format %.1f [expr {1e6 * [dict get $design current_points $key $name]}]]
        }
        puts [sizing::row $cells]
    }

    # Gain and peaking
    puts "\nGain and peaking"
    puts [sizing::row [list figure {*}$heads]]
    puts [sizing::row [lrepeat [expr {[llength $keys] + 1}] ---]]
    foreach {label name} {"gain, uV/e-" gain_points "gain with Cf doubled, uV/e-" double_cf_points} {
        set cells [list $label]
        foreach key $keys {
            lappend cells [format %.2f [dict get $design $name $key]]
        }
        puts [sizing::row $cells]
    }
    foreach code $codes {
        foreach view {extracted schematic} {
            set cells [list "PEAK [expr {$code / 2}][expr {$code % 2}] $view, us"]
            foreach key $keys {
                lappend cells [format %.3f [expr {1e6 * [dict get $design peaking_points $key $code $view]}]]
            }
            puts [sizing::row $cells]
        }
    }
    set cells [list "A0"]
    foreach key $keys {
        lappend cells [format %.0f [dict get $design a0 $key]]
    }
    puts [sizing::row $cells]

    # PSRR shares
    puts "\nAVDD ripple at OUT at 100 kHz, mV/V"
    puts [sizing::row [list share {*}$heads]]
    puts [sizing::row [lrepeat [expr {[llength $keys] + 1}] ---]]
    foreach name {csa shaper cr_node buffer} {
        set cells [list $name]
        foreach key $keys {
            lappend cells [format %.3f [expr {1e3 * [dict get $design psrr_points $key shares $name]}]]
        }
        puts [sizing::row $cells]
    }
    foreach name {well vref avdd_in tail} {
        set cells [list "csa: $name, at the CSA output"]
        foreach key $keys {
            lappend cells [format %.4f [expr {1e3 * [dict get $design psrr_points $key csa_parts $name]}]]
        }
        puts [sizing::row $cells]
    }
    set cells [list "PSRR, dB"]
    foreach key $keys {
        lappend cells [format %.1f [dict get $design psrr_points $key psrr_db]]
    }
    puts [sizing::row $cells]
}
