# Extracted MiM unit capacitance

namespace eval extraction {
    variable directory [file dirname [file normalize [info script]]]
}
source [file join $extraction::directory spice.tcl]
source [file join $extraction::directory table.tcl]
source [file join $extraction::directory fit.tcl]

namespace eval extraction {
    variable root [file dirname $directory]
    variable data [file join $directory data]
    variable generator "sizing/extraction.tcl (make characterise-extraction)"

    # Test frequency
    variable frequency 1e6

    # Largest relative distance of a group's per-unit value from the fit
    # Hold the fit to 6 %, because the wiring share of a small unit depends on its group's place in
    # the array. The four groups of 4 x 2 um units read 19.08 to 20.55 fF a unit, so no fit in W and
    # L alone comes closer than 3.7 % to all of them.
    variable residual 0.06

    # Columns and units of both tables
    variable columns {cell group units w l schematic extracted ratio}
    variable units {- - 1 um um fF fF 1}
    variable fit_columns {per_area per_perimeter groups worst_residual}
    variable fit_units {fF/um2 fF/um 1 %}

    variable model sky130_fd_pr__cap_mim_m3_1
}
source [file join $extraction::root scripts netlist.tcl]
lappend auto_path [file join $extraction::root lib]
package require arrolay

# Checked parameters of every caparray call of the sweep
proc extraction::arrays {} {
    variable root
    source [file join $root layout sweep.tcl]
    set arrays {}
    foreach call $sweep {
        if {[lindex $call 0] eq "caparray"} {
            lappend arrays [arrolay::caparray_check [lrange $call 1 end]]
        }
    }
    if {[llength $arrays] == 0} {
        return -code error "extraction: no caparray cell in the sweep"
    }
    return $arrays
}

# Unit size of an array in um
proc extraction::size {array} {
    return [list [expr {[dict get $array wnm] / 1000.0}] [expr {[dict get $array lnm] / 1000.0}]]
}

# Extract the arrays in one run and return their netlists by cell
# The run starts from the project root, because the configuration's paths are relative to it.
proc extraction::extract {cells} {
    variable root
    set log [file join $root build sizing extraction extract.log]
    file mkdir [file dirname $log]

    # Drop earlier netlists, so that a failed run leaves none behind to be read
    foreach cell $cells {
        file delete [file join $root build extracted $cell.spice]
    }

    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/primitives.toml {*}$cells >& $log}]
    cd $here
    if {$status} {
        return -code error "extraction: signoff extract failed, see $log"
    }
    set paths [dict create]
    foreach cell $cells {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            return -code error "extraction: signoff extract wrote no $path"
        }
        dict set paths $cell $path
    }
    return $paths
}

# Ports of one array's netlist, refused unless each group holds its own count of units of the array's size
proc extraction::ports {path array} {
    variable model
    set netlist [netlist::subckt $path]
    set cell [dict get $array name]
    set bottom [dict get $array bottom]
    lassign [extraction::size $array] w l
    if {[dict get $netlist name] ne $cell} {
        return -code error "extraction: $path holds [dict get $netlist name], not $cell"
    }
    set ports [dict get $netlist ports]
    set expected [concat [dict get $array names] [list $bottom]]
    if {[lsort $ports] ne [lsort $expected]} {
        return -code error "extraction: $path has ports '$ports', not '$expected'"
    }

    # Count each group's units, skipping dummies with both plates on the bottom net
    set found [dict create]
    foreach device [dict get $netlist devices] {
        lassign [dict get $device nodes] top plate
        if {[dict get $device model] ne $model || [llength [dict get $device nodes]] != 2 || $plate ne $bottom} {
            return -code error "extraction: $path has device [dict get $device name] of [dict get $device model] on '[dict get $device nodes]'"
        }
        set unit_w [netlist::param $device w]
        set unit_l [netlist::param $device l]
        if {abs($unit_w - $w) > 1e-6 || abs($unit_l - $l) > 1e-6} {
            return -code error [format "extraction: %s has device %s of %g x %g um, not %g x %g" \
                $path [dict get $device name] $unit_w $unit_l $w $l]
        }
        if {$top ne $bottom} {
            dict incr found $top
        }
    }
    foreach group [dict get $array names] count [dict get $array counts] {
        set units [expr {[dict exists $found $group] ? [dict get $found $group] : 0}]
        if {$units != $count} {
            return -code error "extraction: $path has $units units on $group, not $count"
        }
    }
    return $ports
}

# Figure name of one group
proc extraction::figure {index slot} {
    return "c_a${index}_g$slot"
}

# Deck with an instance of each array per group, that group driven and every other port on AC ground
# The bottom plate's source carries the current of the measured group alone.
proc extraction::deck {title arrays paths ports} {
    variable frequency
    set lines [list $title {*}[sizing::header tt 27]]
    foreach array $arrays {
        lappend lines ".include [dict get $paths [dict get $array name]]"
    }

    # Instances and sources
    set measures {}
    set index 0
    foreach array $arrays {
        set cell [dict get $array name]
        set bottom [dict get $array bottom]
        set slot 0
        foreach group [dict get $array names] {
            set prefix a${index}g$slot
            set nodes [lmap port [dict get $ports $cell] {string cat $prefix _ $port}]
            lappend lines "x$prefix [join $nodes { }] $cell"
            foreach port [dict get $ports $cell] {
                lappend lines "v${prefix}_$port ${prefix}_$port 0 dc 0[expr {$port eq $group ? { ac 1} : {}}]"
            }
            lappend measures [extraction::figure $index $slot] v${prefix}_$bottom
            incr slot
        }
        incr index
    }

    # Capacitance from the imaginary current into the bottom plate's source
    lappend lines .control "set numdgt=10" "ac lin 1 $frequency $frequency"
    foreach {name source} $measures {
        lappend lines "let $name = 1e15*imag(i($source))/(2*pi*$frequency)" "print $name"
    }
    lappend lines .endc .end
    return $lines
}

# Capacitances of one ngspice output in fF, keyed by cell and group, all positive
proc extraction::values {output arrays} {
    set figures [sizing::figures $output]
    set values [dict create]
    set index 0
    foreach array $arrays {
        set slot 0
        foreach group [dict get $array names] {
            set name [extraction::figure $index $slot]
            dict set values [dict get $array name] $group \
                [sizing::positive "$name ([dict get $array name] $group)" [sizing::figure $figures $name]]
            incr slot
        }
        incr index
    }
    return $values
}

# Measure every group of the arrays on one kind of netlist, schematic or extracted
proc extraction::measure {kind arrays paths {folder extraction}} {
    set ports [dict create]
    foreach array $arrays {
        set cell [dict get $array name]
        dict set ports $cell [extraction::ports [dict get $paths $cell] $array]
    }
    set deck [extraction::deck "MiM groups of the $kind netlists at tt, 27 C" $arrays $paths $ports]
    return [extraction::values [sizing::run $folder/$kind $deck] $arrays]
}

# Table rows, one per cell and group
proc extraction::rows {arrays schematic extracted} {
    set rows {}
    foreach array $arrays {
        set cell [dict get $array name]
        lassign [extraction::size $array] w l
        foreach group [dict get $array names] count [dict get $array counts] {
            set drawn [dict get $schematic $cell $group]
            set read [dict get $extracted $cell $group]
            lappend rows [list $cell $group $count $w $l $drawn $read [expr {$read / $drawn}]]
        }
    }
    return $rows
}

# Fit of per-unit values to per_area W L + per_perimeter 2 (W + L)
# Each point is a name, W, L and value, and weighs by the inverse square of its value, so the fit
# spreads the relative misses that the limit is on. Returns both constants, the point count, the
# worst relative miss in % and the name of its point.
proc extraction::fit {points {limit {}}} {
    variable residual
    if {$limit eq ""} {
        set limit $residual
    }
    set xs {}
    set ys {}
    set weights {}
    foreach point $points {
        if {[llength $point] != 4} {
            return -code error "extraction: fit point '$point' is not a name, W, L and value"
        }
        lassign $point name w l value
        sizing::numbers "size of $name" [list $w $l] 2
        sizing::positive "W of $name" $w
        sizing::positive "L of $name" $l
        sizing::positive "value of $name" $value
        set perimeter [expr {2.0 * ($w + $l)}]
        lappend xs [expr {$w * $l / $perimeter}]
        lappend ys [expr {$value / $perimeter}]
        lappend weights [expr {($perimeter / $value) ** 2}]
    }
    lassign [sizing::line_fit $xs $ys $weights] area edge

    # Worst relative miss
    set misses {}
    foreach point $points {
        lassign $point name w l value
        lappend misses [expr {abs($area * $w * $l + $edge * 2.0 * ($w + $l) - $value) / $value}]
    }
    set worst [sizing::extreme $misses greatest]
    set name [lindex $points $worst 0]
    set miss [lindex $misses $worst]
    if {$miss > $limit} {
        return -code error [format "extraction: fit misses %s by %.3g %%, more than %.3g %%" \
            $name [expr {100 * $miss}] [expr {100 * $limit}]]
    }
    return [list $area $edge [llength $points] [expr {100 * $miss}] $name]
}

# Per-unit points of one column of the group rows
proc extraction::points {rows column} {
    variable columns
    set index [lsearch -exact $columns $column]
    return [lmap row $rows {
        lassign $row cell group count w l
        list "$cell $group" $w $l [expr {[lindex $row $index] / double($count)}]
    }]
}

# Constants of a committed fit table, refused unless it holds exactly the fit's columns and one row
proc extraction::read_fit {path} {
    variable fit_columns
    set table [sizing::read_table $path]
    if {[dict get $table columns] ne $fit_columns} {
        return -code error "extraction: $path has columns '[dict get $table columns]', not '$fit_columns'"
    }
    if {[llength [dict get $table rows]] != 1} {
        return -code error "extraction: $path has [llength [dict get $table rows]] rows, not 1"
    }
    set constants [dict create]
    foreach column $fit_columns {
        dict set constants $column [sizing::value $table {} $column]
    }
    sizing::positive "per_area of $path" [dict get $constants per_area]
    return $constants
}

proc extraction::path {table} {
    variable data
    return [file join $data [dict get {groups mim_groups.txt fit mim_extracted.txt} $table]]
}

proc extraction::main {} {
    variable generator
    variable columns
    variable units
    variable fit_columns
    variable fit_units
    variable frequency
    variable residual
    variable root
    set start [clock milliseconds]

    # Swept arrays and their netlists
    set arrays [extraction::arrays]
    set cells [lmap array $arrays {dict get $array name}]
    puts "extraction: [llength $cells] arrays: [join $cells {, }]"
    set written [dict create]
    foreach cell $cells {
        dict set written $cell [file join $root build spice $cell.spice]
    }
    set extracted [extraction::extract $cells]
    puts "extraction: extracted in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    # Both kinds of netlist at tt 27 C
    set schematic_values [extraction::measure schematic $arrays $written]
    set extracted_values [extraction::measure extracted $arrays $extracted]
    set rows [extraction::rows $arrays $schematic_values $extracted_values]
    foreach row $rows {
        puts [format "extraction: %s %s, %d units of %g x %g um: %.2f fF against %.2f fF, x%.4f" \
            {*}[lrange $row 0 4] [lindex $row 6] [lindex $row 5] [lindex $row 7]]
    }
    set ratios [lmap row $rows {lindex $row 7}]
    set least [lindex $rows [sizing::extreme $ratios least]]
    set greatest [lindex $rows [sizing::extreme $ratios greatest]]
    sizing::write_table [extraction::path groups] "MiM groups, schematic against extracted, tt 27 C" \
        $generator $columns $units $rows [list \
        "Capacitance from each group's top plate to the common bottom plate, with every other port on AC ground, from the imaginary current of an AC run at [format %g [expr {$frequency / 1e6}]] MHz." \
        "The schematic column is measured on the array's written netlist and the extracted column on the netlist that signoff extract writes from its layout. The ratio is extracted over schematic."]
    puts "extraction: wrote [extraction::path groups]"

    # Fits per unit, the extracted one under the limit
    lassign [extraction::fit [extraction::points $rows extracted]] area edge count miss worst
    lassign [extraction::fit [extraction::points $rows schematic]] schematic_area schematic_edge
    sizing::write_table [extraction::path fit] "Extracted MiM unit capacitance, tt 27 C" \
        $generator $fit_columns $fit_units [list [list $area $edge $count $miss]] [list \
        "Fit of the extracted capacitance per unit over the groups of mim_groups.txt to per_area W L + per_perimeter 2 (W + L), each group weighted by the inverse square of its value." \
        [format "worst_residual is the largest relative distance of a group from the fit, here %s, and its limit is %g %%." $worst [expr {100 * $residual}]] \
        [format "The schematic values give per_area %.6g fF/um2 and per_perimeter %.6g fF/um on the same fit. The groups read x%.4f (%s %s) to x%.4f (%s %s) extracted." \
            $schematic_area $schematic_edge [lindex $least 7] {*}[lrange $least 0 1] [lindex $greatest 7] {*}[lrange $greatest 0 1]]]
    puts "extraction: wrote [extraction::path fit]"
    puts [format "extraction: per unit %.6g fF/um2 W L + %.6g fF/um 2 (W + L) over %d groups, worst %.3g %% (%s)" \
        $area $edge $count $miss $worst]
    puts [format "extraction: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    extraction::main
}
