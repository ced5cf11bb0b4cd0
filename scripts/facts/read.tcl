# GDS and saved cell readers

# Plane of each tile type and alias
proc facts::tech_planes {} {
    set path [tech filename]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set planes [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$inside} {
            set inside [expr {$line eq "types"}]
            continue
        }
        if {$line eq "end"} {
            break
        }
        lassign [string trimleft $line -] plane names
        foreach name [split $names ,] {
            dict set planes $name $plane
        }
    }
    if {[dict size $planes] == 0} {
        error "no types section in the technology file $path"
    }
    return $planes
}

# Check the GDS record stream
proc facts::check_gds {path cell} {
    if {![file isfile $path]} {
        error "no GDS file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set found 0
    while {1} {
        if {$offset + 4 > $size} {
            error "$path is truncated at byte $offset, before its library end record"
        }
        binary scan $data @${offset}Sucu length type
        if {$offset == 0 && ($type != 0 || $length != 6)} {
            error "$path does not begin with a GDS header record"
        }
        if {$length < 4 || $length % 2} {
            error "$path has a garbled record at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path is truncated in the record at byte $offset"
        }
        if {$type == 6} {
            set name [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
            if {[string trimright $name "\0"] eq $cell} {
                set found 1
            }
        }
        incr offset $length
        if {$type == 4} {
            break
        }
    }

    # Allow the zero padding that fills the last block
    if {[string trimright [string range $data $offset end] "\0"] ne ""} {
        error "$path holds data after its library end record"
    }
    if {!$found} {
        error "$path holds no structure named $cell"
    }
}

# Paint and labels of a saved cell in internal units
# Magic saves coordinates in lambda scaled by the magscale line, so each one is multiplied back
proc facts::read_mag {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }
    lassign [tech lambda] lambda_low lambda_high
    set magscale {1 1}
    foreach line [lrange $lines 0 5] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set magscale [list $numerator $denominator]
        }
    }
    set numerator [expr {$lambda_high * [lindex $magscale 0]}]
    set denominator [expr {$lambda_low * [lindex $magscale 1]}]
    if {$numerator % $denominator} {
        error "$path uses magscale $magscale, finer than the internal unit"
    }
    set factor [expr {$numerator / $denominator}]
    set paint [dict create]
    set labels {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        if {[string match "<< * >>" $line]} {
            set section [string range $line 3 end-3]
            continue
        }
        if {[string match "use *" $line]} {
            error "$path holds subcells, which the facts do not read"
        }
        if {$section eq "labels"} {
            set label [read_label $line $factor]
            if {$label eq ""} {
                error "$path line $number is not a label with a one-word name: '$line'"
            }
            if {$label ne "port"} {
                lappend labels $label
            }
            continue
        }
        if {$section in {"" checkpaint properties end error_p error_s error_ps}} {
            continue
        }
        if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] != 4
                || $line ne "rect $x1 $y1 $x2 $y2" || $x1 >= $x2 || $y1 >= $y2} {
            error "$path line $number is not a rectangle of $section: '$line'"
        }
        dict lappend paint $section [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
    }
    return [list $paint $labels]
}

# Text, type and rectangle of one saved label line, the word port for a port line, empty when garbled
# A label's rectangle may be a line or a point
proc facts::read_label {line factor} {
    if {[regexp {^port \d+( \S+)*$} $line]} {
        return port
    }
    set head {(\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+}
    set font {\S+ -?\d+ -?\d+ -?\d+ -?\d+}
    set word {([^\s{}"\\]+)$}
    if {![regexp "^rlabel $head $word" $line -> type x1 y1 x2 y2 text]
            && ![regexp "^flabel $head $font $word" $line -> type x1 y1 x2 y2 text]} {
        return ""
    }
    if {$x1 > $x2 || $y1 > $y2} {
        return ""
    }
    return [list $text $type {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]]
}

# Load the signed-off GDS
proc facts::load_gds {gds cell} {
    variable scale
    check_gds $gds $cell
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "$gds did not load a cell $cell"
    }
    load $cell
    if {[llength [cellname list children $cell]]} {
        error "$cell holds subcells, which the facts do not read"
    }
    set step [expr {[cif scale out] * 1000.0}]
    set scale [expr {round($step)}]
    if {$scale < 1 || abs($step - $scale) > 1e-3} {
        error "internal unit of $step nm is not a whole number of nm"
    }
}

# Save the paint and read its tiles back as x1 y1 x2 y2 type
proc facts::read_tiles {cell outdir} {
    variable planes
    variable roles
    variable tech_planes
    variable layers
    variable scale
    variable tiles
    variable bytype
    variable parent
    variable labels

    # Saved paint
    set work [file join $outdir work]
    file mkdir $work
    cellname filepath $cell $work
    save
    set magfile [file join $work $cell.mag]
    if {![file isfile $magfile]} {
        error "Magic did not save $magfile"
    }
    lassign [read_mag $magfile] paint saved_labels
    file delete $magfile

    # Tiles of known types
    set tiles {}
    dict for {type rects} $paint {
        if {![dict exists $tech_planes $type]} {
            error "tile type $type is not in the technology"
        }
        set plane [dict get $tech_planes $type]
        if {$plane ni $planes} {
            continue
        }
        if {![dict exists $roles $type]} {
            error "unknown tile type $type in plane $plane"
        }
        foreach rect $rects {
            lappend tiles [list {*}$rect $type]
        }
    }

    # Labels on the planes read, as text, type and rectangle
    set labels {}
    foreach label $saved_labels {
        lassign $label text type
        if {![dict exists $tech_planes $type]} {
            error "label $text is on type $type, which is not in the technology"
        }
        if {[dict get $tech_planes $type] ni $planes} {
            continue
        }
        if {![dict exists $layers $type]} {
            error "label $text on $type at [scaled [lrange $label 2 5] $scale] is on a type that no layer joins"
        }
        lappend labels $label
    }

    # Tiles by type, each its own piece
    set bytype [dict create]
    array set parent {}
    set index 0
    foreach tile $tiles {
        set parent($index) $index
        dict lappend bytype [lindex $tile 4] $index
        incr index
    }
}
