# Passive and feedback characterisation tests

source [file join $root sizing passives.tcl]
source [file join $root sizing feedback.tcl]

# Expect a script to fail, and report its message
proc passive_fails {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1}] $message
}

# Expect a script to run, and report its result or message
proc passive_runs {name script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 0}] $message
}

# Expect two values within a relative tolerance
proc passive_near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}]
    report $name $ok [format "%.6g against %.6g, tolerance %.3g %%" $value $expected [expr {100 * $tolerance}]]
}

# Corner-factor value of one kit parameter: the nominal plus its corner term
proc passive_kit {file name} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> nominal corner]} {
        return -code error "no parameter $name in $path"
    }
    return [expr {$nominal + $corner}]
}

puts "  deck runner"
set passive_deck {"Deck runner error line" "v1 a 0 1" "r1 a 0 1k" .control op "let x = 1" "print x"}
passive_runs "deck without an error line runs" {sizing::run passive_clean [list {*}$passive_deck .endc .end]}
passive_fails "deck with an ngspice Error line refused" \
    {sizing::run passive_error [list {*}$passive_deck "let y = 1/@r9\[i\]" .endc .end]}

puts "  tt 27 C against the tables"
if {[catch {
    set passive_tt [passives::point tt 27]
    foreach {table keys rows} [list mim {corner temp} [list [dict get $passive_tt mim]] \
            xhigh_po {corner temp w} [dict get $passive_tt xhigh_po] \
            corners {corner temp} [list [dict get $passive_tt corners]]] {
        set differences [sizing::compare [passives::path $table] $keys $rows 1e-5]
        report "passives tt 27 C equals [file tail [passives::path $table]]" \
            [expr {[llength $differences] == 0}] [join $differences "; "]
    }
} message]} {
    report "passives tt 27 C reruns" 0 $message
}
if {[catch {
    set feedback_table [sizing::read_table [file join $feedback::data feedback.txt]]
    set feedback_gate [sizing::value $feedback_table {corner tt temp 27} gate]
    set feedback_current [sizing::value $feedback_table {corner tt temp 27} current]
    set feedback_row [feedback::point tt 27 $feedback_gate $feedback_current]
    set differences [sizing::compare [file join $feedback::data feedback.txt] {corner temp} [list $feedback_row] 1e-5]
    report "feedback tt 27 C equals feedback.txt" [expr {[llength $differences] == 0}] [join $differences "; "]
} message]} {
    report "feedback tt 27 C reruns" 0 $message
}

puts "  hand figures"
if {[catch {
    # MiM: carea = ca (W + dw) (L + dw), dw in metres on a micrometre size
    set ca [expr {1e15 * [passive_kit parameters_cap_nom.spice sw_cap_mim_ca]}]
    set dw [expr {1e6 * [passive_kit parameters_cap_nom.spice sw_cap_mim_dw]}]
    set values [dict get $passive_tt values]
    passive_near "MiM 10 x 10 at tt 27 C against ca (W + dw) (L + dw)" \
        [dict get $values c_w10_l10] [expr {$ca * (10 + $dw) ** 2}] 1e-4
    passive_near "MiM per area at tt 27 C against the kit's ca" [lindex [dict get $passive_tt mim] 2] $ca 0.01
    set ca_high [expr {1e15 * [passive_kit parameters_cap_high.spice sw_cap_mim_ca]}]
    set dw_high [expr {1e6 * [passive_kit parameters_cap_high.spice sw_cap_mim_dw]}]
    set ss [sizing::read_table [passives::path mim]]
    passive_near "MiM 10 x 40 at ss 85 C in mim.txt against the high corner's hand figure" \
        [sizing::value $ss {corner ss temp 85} c_w10_l40] [expr {$ca_high * (10 + $dw_high) * (40 + $dw_high)}] 1e-4

    # xhigh_po: body Rs leff / weff and two heads, with the kit's narrow-width term
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
    set channel [open $kit]
    set text [read $channel]
    close $channel
    regexp {subckt\s+sky130_fd_pr__res_xhigh_po .*?\.ends} $text model
    set number {([0-9.]+)}
    set found [regexp "leff = \\{l-$number\\}.*weff = \\{w-$number\\+2\\*sw_polycd\\}" $model -> lcut wcut]
    incr found [regexp "rhead0 = \\{$number/\\(weff-$number\\*max\\($number-w,0\\)\\+$number\\)\\}" \
        $model -> head crowding narrow contact]
    if {$found != 2} {
        error "the xhigh_po model in $kit has no leff, weff or rhead0 line of the known form"
    }
    set sheet [passive_kit parameters_res_nom.spice sw_sky130_fd_pr__res_xhigh_po_rs]
    set head_factor [passive_kit parameters_res_nom.spice sw_poly_head_res]
    set polycd [passive_kit parameters_fet_tt.spice sw_polycd]
    foreach {w l} {0.35 5 5.73 20} {
        set width [expr {$w - $wcut + 2 * $polycd - $crowding * max($narrow - $w, 0)}]
        set hand [expr {$sheet * ($l - $lcut) / $width + 2 * $head_factor * $head / ($width + $contact)}]
        passive_near "xhigh_po $w x $l at tt 27 C against Rs leff / weff plus two heads" \
            [dict get $values [passives::name r $w $l]] $hand 1e-3
    }
} message]} {
    report "passive hand figures run" 0 $message
}

source [file join $root tests sizing_passives_limits.tcl]
source [file join $root tests sizing_feedback.tcl]
