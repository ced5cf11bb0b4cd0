# Pair offset bench

# Run the bench deck on the given cells at tt without mismatch; return its printed figures
proc run_offset_bench {cells} {
    global root
    set channel [open [file join $root benches pair_offset.sp]]
    set body [split [read $channel] \n]
    close $channel
    return [spice_figures test-bench [lindex $body 0] \
        [concat [list ".param vdd = 3.3" ".include $cells"] [lrange $body 1 end]]]
}

# Known offsets: +2 mV on the PMOS pair, -3 mV on the NMOS pair
if {[catch {run_offset_bench [file join $root tests cases pair_offset_known.spice]} figures]} {
    report "pair offset bench runs" 0 $figures
} else {
    foreach {name expected} {offset_p_mv 2.0 offset_n_mv -3.0} {
        set ok [expr {[dict exists $figures $name] && abs([dict get $figures $name] - $expected) < 0.02}]
        report "$name reads $expected mV" $ok $figures
    }
}

# Hand figure: sqrt(2) A_VT over the root of one device's gate area
proc hand_sigma_mv {cell} {
    global root
    set constants {sky130_fd_pr__pfet_g5v0d10v5 12.0 sky130_fd_pr__nfet_g5v0d10v5 8.2}
    set netlist [read_subckt [file join $root build spice $cell.spice]]
    set area 0.0
    set models {}
    foreach device [lindex $netlist 1] {
        lassign $device model nodes w l
        if {[lindex $nodes 1] eq "G1"} {
            set area [expr {$area + $w * $l}]
            lappend models $model
        }
    }
    set models [lsort -unique $models]
    if {$area <= 0 || [llength $models] != 1 || ![dict exists $constants $models]} {
        return -code error "no single kit device on G1 in $cell: $models"
    }
    return [expr {sqrt(2.0) * [dict get $constants $models] / sqrt($area)}]
}

# Row limit is 1.3 times the hand figure, rounded down to 1 uV
proc spec_max {text row} {
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp {\nname = "([^"]+)"} "\n$block" -> name] && $name eq $row} {
            if {[regexp {\nmax = ([0-9.]+)} $block -> max]} {
                return $max
            }
        }
    }
    return -code error "no max for row $row"
}

set channel [open [file join $root signoff primitives.toml]]
set config [read $channel]
close $channel
set channel [open [file join $root benches pair_offset.sp]]
set deck [read $channel]
close $channel
foreach {row cell} {
    pair_offset_p pair_p_w10_l4_u4_cross_d2_ntap
    pair_offset_n pair_n_w10_l4_u2_abba_d2_ptap
} {
    report "bench holds $cell" [regexp "\\s$cell\\s*\n" $deck] "benches/pair_offset.sp"
    if {[catch {
        set hand [hand_sigma_mv $cell]
        set max [spec_max $config $row]
    } message]} {
        report "$row limit from the hand figure" 0 $message
        continue
    }
    set expected [expr {floor(1.3 * $hand * 1000.0) / 1000.0}]
    puts [format "  %s: hand %.4f mV, limit %.3f mV" $cell $hand $max]
    report "$row limit from the hand figure" [expr {abs($max - $expected) < 1e-9}] \
        "max $max, 1.3 times the hand figure $expected"
}

# Hand figure of a known area: two fingers of 10 by 4 um at 12 mV um
set known [expr {sqrt(2.0) * 12.0 / sqrt(80.0)}]
report "hand figure of 80 um2 at 12 mV um" [expr {abs($known - 1.8974) < 1e-4}] $known
report "row without max refused" [expr {[catch {spec_max "\[\[spec\]\]\nname = \"x\"\nmin = 1\n" x}] == 1}] ""
