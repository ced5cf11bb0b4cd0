# SPICE writer against extraction

source [file join $root scripts netlist.tcl]

# Read a subcircuit: its ports and, per device, model, terminals, W and L
proc read_subckt {path} {
    set netlist [netlist::subckt $path]
    set devices {}
    foreach device [dict get $netlist devices] {
        lappend devices [list [dict get $device model] [dict get $device nodes] \
            [netlist::param $device w] [netlist::param $device l]]
    }
    return [list [dict get $netlist ports] $devices]
}

# Count devices by model, terminals and size, with the two diffusions in either order
proc device_counts {devices} {
    set counts [dict create]
    foreach device $devices {
        lassign $device model nodes w l
        lassign $nodes d g s b
        set ends [lsort [list $d $s]]
        dict incr counts [list $model $ends $g $b [format %.3f $w] [format %.3f $l]]
    }
    return $counts
}

proc extract_cell {cell} {
    global root
    set log [file join $root build test-extract.log]
    # Run from the root, because the configuration's paths are relative to it
    if {[catch {exec sh -c {cd "$1" && signoff extract signoff/primitives.toml "$2"} sh $root $cell >& $log} message]} {
        return -code error "signoff extract $cell failed, see $log"
    }
    return [file join $root build extracted $cell.spice]
}

set compared pair_p_w10_l4_u4_cross_d2_ntap
if {[catch {
    set drawn [read_subckt [file join $root build spice $compared.spice]]
    set extracted [read_subckt [extract_cell $compared]]
} message]} {
    report "extraction of $compared" 0 $message
} else {
    report "port order of $compared" [expr {[lindex $drawn 0] eq [lindex $extracted 0]}] \
        "written [lindex $drawn 0], extracted [lindex $extracted 0]"
    set written_counts [device_counts [lindex $drawn 1]]
    set extracted_counts [device_counts [lindex $extracted 1]]
    set same [expr {[dict size $written_counts] == [dict size $extracted_counts]}]
    dict for {key count} $written_counts {
        if {![dict exists $extracted_counts $key] || [dict get $extracted_counts $key] != $count} {
            set same 0
        }
    }
    report "devices and sizes of $compared" $same "written $written_counts, extracted $extracted_counts"
    report "one device a finger in $compared" \
        [expr {[llength [lindex $drawn 1]] == [llength [lindex $extracted 1]]}] \
        "[llength [lindex $drawn 1]] written, [llength [lindex $extracted 1]] extracted"
}

# Deep n-well pairs: every body on B
set deep [lsearch -all -inline $names *_dnw]
report "sweep holds deep n-well pairs" [expr {[llength $deep] > 0}] $names
foreach cell $deep {
    if {[catch {read_subckt [extract_cell $cell]} netlist]} {
        report "one body net in $cell" 0 $netlist
        continue
    }
    set bodies {}
    foreach device [lindex $netlist 1] {
        lappend bodies [lindex $device 1 3]
    }
    set bodies [lsort -unique $bodies]
    report "one body net in $cell" [expr {$bodies eq "B" && [llength [lindex $netlist 1]] > 0}] "bodies $bodies"
}

# Reader refuses what it can't parse
set garbled [file join $root tests cases garbled_device.spice]
report "garbled device line refused" [expr {[catch {read_subckt $garbled}] == 1}] $garbled
report "missing netlist refused" [expr {[catch {read_subckt [file join $root tests cases nofile.spice]}] == 1}] "no file"
foreach {case why} {
    garbled_param.spice "a width with a stray letter"
    garbled_ends.spice "no .ends line"
    garbled_element.spice "an ideal element"
    garbled_wiring.spice "a wiring capacitor with no value"
} {
    set code [catch {netlist::subckt [file join $root tests cases $case]} message]
    report "netlist with $why refused" [expr {$code == 1}] $message
}
set numbers {1m 0.001 2.5meg 2.5e6 3p 3e-12 .5 0.5 1e-3 0.001}
set ok 1
foreach {text value} $numbers {
    if {abs([netlist::number $text] - $value) > 1e-9 * abs($value)} {
        set ok 0
    }
}
report "SPICE numbers with scale suffixes" $ok $numbers
report "number with an unknown suffix refused" [expr {[catch {netlist::number 1x}] == 1}] 1x
