# Tap rings

namespace eval arrolay {}

# Paint a closed tap ring whose inner edge is the box x0 y0 x1 y1 (nm)
proc arrolay::paint_ring {kind x0 y0 x1 y1 width} {
    if {$kind eq "ptap"} {
        set tap mvpsd
        set contact mvpsc
    } else {
        set tap mvnsd
        set contact mvnsc
    }
    set X0 [expr {$x0 - $width}]
    set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]
    set Y1 [expr {$y1 + $width}]

    # Well under an n-tap
    if {$kind eq "ntap"} {
        set margin [rule nwell_ntap]
        frame nwell [expr {$X0 - $margin}] [expr {$Y0 - $margin}] \
            [expr {$X1 + $margin}] [expr {$Y1 + $margin}] [expr {$width + 2 * $margin}]
    }

    # Tap, contact, local interconnect and metal1 loops
    frame $tap $X0 $Y0 $X1 $Y1 $width
    set inset [expr {($width - [rule licon]) / 2}]
    set cx0 [expr {$X0 + $inset}]
    set cy0 [expr {$Y0 + $inset}]
    set cx1 [expr {$X1 - $inset}]
    set cy1 [expr {$Y1 - $inset}]
    frame $contact $cx0 $cy0 $cx1 $cy1 [rule licon]
    set over [rule pc_li_side]
    frame locali [expr {$cx0 - $over}] [expr {$cy0 - $over}] \
        [expr {$cx1 + $over}] [expr {$cy1 + $over}] [expr {[rule licon] + 2 * $over}]
    frame mcon $cx0 $cy0 $cx1 $cy1 [rule mcon]
    set side [rule m1_mcon_end]
    frame metal1 [expr {$cx0 - $side}] [expr {$cy0 - $side}] \
        [expr {$cx1 + $side}] [expr {$cy1 + $side}] [expr {[rule mcon] + 2 * $side}]
    return [list $X0 $Y0 $X1 $Y1]
}

# Paint a rectangular loop whose outer edge is X0 Y0 X1 Y1
proc arrolay::frame {layer X0 Y0 X1 Y1 width} {
    rect $layer $X0 $Y0 $X1 [expr {$Y0 + $width}]
    rect $layer $X0 [expr {$Y1 - $width}] $X1 $Y1
    rect $layer $X0 $Y0 [expr {$X0 + $width}] $Y1
    rect $layer [expr {$X1 - $width}] $Y0 $X1 $Y1
}

# Label a ring's metal1 on its bottom side
proc arrolay::label_ring {net outer width index} {
    lassign $outer X0 Y0 X1 Y1
    set inset [expr {($width - [rule licon]) / 2}]
    set y [expr {$Y0 + $inset}]
    set x [expr {($X0 + $X1) / 2}]
    label_port $net metal1 [expr {$x - 85}] $y [expr {$x + 85}] [expr {$y + [rule mcon]}] $index
}

proc arrolay::ring_check {arguments} {
    set defaults [dict create kind ptap box {0 0 10 10} width 0.41 net AVSS name ""]
    set values [options ring $defaults $arguments]
    dict set values kind [choice kind [dict get $values kind] {ptap ntap}]
    set box [dict get $values box]
    set nm [box_nm box $box]
    lassign $nm x0 y0 x1 y1
    # The n-well of an n-tap ring leaves a hole that must meet the HV n-well spacing
    if {[dict get $values kind] eq "ntap"} {
        set least [expr {[rule hv_nwell_space] + 2 * [rule nwell_ntap]}]
        if {$x1 - $x0 < $least || $y1 - $y0 < $least} {
            refuse box $box "x1 - x0 and y1 - y0 of at least [expr {$least / 1000.0}] um for an ntap ring"
        }
    }
    dict set values boxnm $nm
    dict set values widthnm [length_nm width [dict get $values width] \
        [limit ring_width_min] [limit ring_width_max]]
    dict set values net [netname net [dict get $values net]]
    set tags [lmap value $nm {tag $value}]
    return [cell_name $values "ring_[dict get $values kind]_[join $tags _]_w[tag [dict get $values widthnm]]"]
}

# Standalone ring cell
proc arrolay::ring {args} {
    set values [ring_check $args]
    set cell [dict get $values name]
    set width [dict get $values widthnm]
    open_cell $cell
    set outer [paint_ring [dict get $values kind] {*}[dict get $values boxnm] $width]
    label_ring [dict get $values net] $outer $width 1
    save_cell $cell
    write_spice $cell [list [dict get $values net]] {}
    return $cell
}
