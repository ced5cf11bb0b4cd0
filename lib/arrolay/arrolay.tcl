# Arrolay core

package provide arrolay 0.1

namespace eval arrolay {
    variable here [file dirname [file normalize [info script]]]
    variable outdir build
    variable origin_y 0
    variable sense_y 1

    # Rules table: value in nm and the kit rule it comes from
    variable rules [dict create \
        grid             {5    "manufacturing grid (x.1)"} \
        mvdiff_width     {290  "diff/tap.14"} \
        mvdiff_space     {300  "diff/tap.15a"} \
        diff_overhang    {250  "poly.7"} \
        poly_overhang    {130  "poly.8"} \
        poly_space       {210  "poly.2"} \
        licon            {170  "licon.1"} \
        licon_gate       {110  "licon.11, 0.055 um, held at 0.11 um"} \
        licon_diff_end   {60   "licon.5c"} \
        pc_poly_end      {80   "licon.8a"} \
        pc_pdiff         {235  "licon.9 + psdm.5a"} \
        pc_offset        {300  "licon.14 with margin to the gate edge"} \
        pc_li_side       {80   "li.5, also beside tap contacts"} \
        li_width         {170  "li.1"} \
        li_space         {170  "li.3"} \
        mcon             {170  "mcon.1"} \
        m1_mcon_end      {60   "met1.5"} \
        m1_mcon_side     {30   "met1.4"} \
        via1             {260  "via.1a + 2 via.4a"} \
        m1_via1_end      {30   "via.5a - via.4a"} \
        bus_width        {320  "met2.1, via1 with met2.5 on both sides"} \
        bus_pitch        {500  "bus_width + met2.2 with margin"} \
        spine_pitch      {600  "via1 pad + met1.2 with margin"} \
        tap_contact_side {120  "licon.7"} \
        tap_width        {410  "licon.1 + 2 licon.7"} \
        nwell_pdiff      {330  "diff/tap.17"} \
        nwell_ntap       {330  "diff/tap.19"} \
        hv_nwell_space   {2000 "nwell.8"} \
        ptap_nwell       {130  "diff/tap.11"} \
        pdiff_ptap       {760  "diff/tap.20"} \
        ndiff_nwell      {340  "diff/tap.9"} \
        ndiff_ptap       {370  "diff/tap.15b"} \
        diff_tap         {270  "diff/tap.3"} \
        ring_clearance   {400  "met1.2 and met2.2 from the buses, with margin"} \
        dnwell_nwell_out {400  "nwell.5a"} \
        dnwell_nwell_in  {1030 "nwell.7"} \
        dnwell_ndiff     {340  "diff/tap.9 inside the deep n-well ring"} \
        body_gap         {400  "diff/tap.3 with margin between body tap and dummy"} \
        tap_reach        {14500 "LU.2, 15 um from diffusion to a tap, with margin"} \
    ]
    # Resistor array
    dict set rules res_end          {2160 "licon.1c + li.5, contact head beyond the xhigh_po body"}
    dict set rules res_length_delta {160  "Magic device rule l=l+0.16, POLYRES 80 nm into each head"}
    dict set rules res_mcon_side    {80   "li.5 beside the 0.19 um head contact"}
    dict set rules res_mcon_end     {90   "li.5 with margin at the head ends"}
    dict set rules res_space        {480  "poly.2, 0.21 um, held at the kit generator's 0.48 um"}
    dict set rules res_tap_space    {480  "poly.9, resistor to diffusion"}
    # MiM array
    dict set rules mim_spacing         {1200 "capm.2b, the kit generator's cap_spacing"}
    dict set rules mim_contact_inset   {200  "capm.4, the kit generator's cap_surround"}
    dict set rules mim_top_surround    {5    "met4.3 - via3.4 over the MiM contact"}
    dict set rules mim_m3_surround     {140  "capm.3"}
    dict set rules via3                {320  "via3.1 + 2 via3.4"}
    dict set rules via3_mim_space      {200  "capm.5 with margin"}
    dict set rules mim_m3_space        {1340 "capm.11 as Magic holds it, from a MiM to unrelated metal3"}
    dict set rules via4                {1180 "via4.1 + 2 via4.4"}
    dict set rules cap_bus_width       {1600 "met5.1"}
    dict set rules cap_bus_pitch       {3200 "met5.1 + met5.2"}
    dict set rules cap_spine_pitch     {1600 "via4.1 + via4.2, via4 pads side by side"}
    dict set rules cap_spine_clearance {1200 "met4.5b from the top plates, held at mim_spacing"}

    # Model bins and parameter limits
    variable limits [dict create \
        l_min 0.5  l_max 20 \
        w_min 0.42 w_max 1010 \
        units_min 2 units_max 64 \
        dummies_min 1 dummies_max 4 \
        ring_width_min 0.41 ring_width_max 10 \
        outputs_min 2 outputs_max 8 \
    ]
    # Resistor array
    dict set limits res_widths {0.35 0.69 1.41 2.85 5.73}
    dict set limits res_l_min 0.51
    dict set limits res_l_max 50
    dict set limits res_units_min 1
    dict set limits res_units_max 32
    dict set limits res_groups_min 1
    dict set limits res_groups_max 8
    dict set limits res_total_max 64
    # MiM array
    dict set limits cap_min 2
    dict set limits cap_max 30
    dict set limits cap_rows_max 14
    dict set limits cap_columns_max 14
    dict set limits cap_groups_max 4
}

proc arrolay::rule {name} {
    variable rules
    return [lindex [dict get $rules $name] 0]
}

proc arrolay::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# One-line parameter error
proc arrolay::refuse {param value range} {
    return -code error -errorcode [list ARROLAY PARAM $param] \
        "arrolay: parameter -$param value '$value' is out of range, legal: $range"
}

# Read a length in um, check its range and the 5 nm grid, return nm
proc arrolay::length_nm {param value low high} {
    set range "$low to $high um on the 5 nm grid"
    if {![string is double -strict $value]} {
        refuse $param $value $range
    }
    if {$value < $low || $value > $high} {
        refuse $param $value $range
    }
    set nm [expr {$value * 1000.0}]
    set grid [rule grid]
    set snapped [expr {round($nm / $grid) * $grid}]
    if {abs($nm - $snapped) > 1e-6} {
        refuse $param $value $range
    }
    return [expr {int($snapped)}]
}

proc arrolay::count {param value low high} {
    set range "a whole number from $low to $high"
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        refuse $param $value $range
    }
    return [expr {int($value)}]
}

proc arrolay::choice {param value choices} {
    if {$value ni $choices} {
        refuse $param $value "one of [join $choices {, }]"
    }
    return $value
}

proc arrolay::netname {param value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        refuse $param $value "a net name of letters, digits and underscores"
    }
    return $value
}

# Read an inner box x0 y0 x1 y1 in um, return nm
proc arrolay::box_nm {param box} {
    if {[catch {llength $box} size] || $size != 4} {
        refuse $param $box "four lengths x0 y0 x1 y1 in um"
    }
    set nm [lmap value $box {length_nm $param $value -10000 10000}]
    lassign $nm x0 y0 x1 y1
    set least [expr {2 * [rule li_space]}]
    if {$x1 - $x0 < $least || $y1 - $y0 < $least} {
        refuse $param $box "x1 - x0 and y1 - y0 of at least [expr {$least / 1000.0}] um"
    }
    return $nm
}

# Net of a guard ring: empty for no ring or a body ring, else its own port
proc arrolay::guard_net {ring body_ring ringnet ports} {
    if {$ring eq "none" || $body_ring} {
        if {$ringnet ne "" && $ringnet ne "B"} {
            refuse ringnet $ringnet "empty, because ring $ring has no net of its own"
        }
        return ""
    }
    if {$ringnet eq ""} {
        set ringnet [expr {$ring eq "ptap" ? "AVSS" : "AVDD"}]
    }
    set ringnet [netname ringnet $ringnet]
    if {$ringnet in $ports} {
        refuse ringnet $ringnet "a net other than the cell's own ports [join $ports {, }]"
    }
    return $ringnet
}

# Spread the members' counts evenly along a sequence
proc arrolay::interleave {counts} {
    set total [tcl::mathop::+ 0 {*}$counts]
    set placed [lmap count $counts {expr {0}}]
    set sequence {}
    for {set position 1} {$position <= $total} {incr position} {
        # Take the member furthest behind its even share; on a tie the smaller, then the first
        set best -1
        set lead 0
        for {set index 0} {$index < [llength $counts]} {incr index} {
            set count [lindex $counts $index]
            set used [lindex $placed $index]
            if {$used >= $count} {
                continue
            }
            set behind [expr {double($count) * $position / $total - $used}]
            if {$best < 0 || $behind > $lead + 1e-9 ||
                (abs($behind - $lead) <= 1e-9 && $count < [lindex $counts $best])} {
                set best $index
                set lead $behind
            }
        }
        lappend sequence [expr {$best + 1}]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

# Cell name: the given one, else the default built from the parameters
proc arrolay::cell_name {values default} {
    set name [dict get $values name]
    if {$name eq ""} {
        set name $default
    }
    dict set values name [netname name $name]
    return $values
}

# Parse -name value pairs against defaults
proc arrolay::options {procname defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error "arrolay: $procname takes -name value pairs, got '$arguments'"
    }
    set values $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            return -code error "arrolay: $procname has no parameter '$key', legal: -[join [dict keys $defaults] {, -}]"
        }
        dict set values $name $value
    }
    return $values
}

# Exact decimal of a length in nm, in um without trailing zeros
proc arrolay::decimal {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return $sign[string trimright [string trimright $text 0] .]
}

# Cell name fragment of a length in um
proc arrolay::tag {nm} {
    return [string map {. p} [decimal $nm]]
}

proc arrolay::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Painting with an optional mirror about a horizontal line
proc arrolay::place {y0 sense} {
    variable origin_y
    variable sense_y
    set origin_y $y0
    set sense_y $sense
}

proc arrolay::rect {layer x0 y0 x1 y1} {
    variable origin_y
    variable sense_y
    set ya [expr {$origin_y + $sense_y * $y0}]
    set yb [expr {$origin_y + $sense_y * $y1}]
    if {$ya > $yb} {
        lassign [list $ya $yb] yb ya
    }
    if {$x0 > $x1} {
        lassign [list $x0 $x1] x1 x0
    }
    box [um $x0] [um $ya] [um $x1] [um $yb]
    paint $layer
}

proc arrolay::label_port {net layer x0 y0 x1 y1 index} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make $index
}

# Start an empty cell in Magic
proc arrolay::open_cell {cell} {
    load $cell -silent
    select top cell
    catch {delete}
    place 0 1
}

proc arrolay::save_cell {cell} {
    variable outdir
    set dir [file normalize [file join $outdir mag]]
    file mkdir $dir
    # Set the file path first, because save with a name writes to the working folder
    cellname filepath $cell $dir
    save
}

# Write a file under the output folder, complete or not at all
proc arrolay::write_view {folder file lines} {
    variable outdir
    set dir [file join $outdir $folder]
    file mkdir $dir
    set path [file join $dir $file]
    set temporary $path.part
    set channel [open $temporary w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    file rename -force $temporary $path
    return $path
}

proc arrolay::write_spice {cell ports devices} {
    set lines [list "* $cell, written by arrolay" ".subckt $cell [join $ports { }]"]
    return [write_view spice $cell.spice [concat $lines $devices [list .ends]]]
}
