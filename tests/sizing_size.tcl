# Hand sizing tests

source [file join $root sizing size.tcl]

set sized_started [clock milliseconds]
set sized_build [file join $root build sizing_size]
set sized_targets [file join $root sizing targets.txt]
set sized_out [file join $sized_build channel_params.spice]
file delete -force $sized_build
file mkdir $sized_build

# Text of a file, and a file of a text
proc sized_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sized_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Size as the command line does, then write the parameter file
proc sized_run {targets out} {
    file delete -force $out $out.part
    set code [catch {
        set design [sizing::size $targets]
        sizing::write_parameters $design $out
    } message options]
    set errorcode [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    set result [dict create code $code message $message errorcode $errorcode \
        written [expr {[file exists $out] || [file exists $out.part]}]]
    if {$code == 0} {
        dict set result design $design
    }
    return $result
}

# Copy of the targets table with some value fields replaced by a text, and the rows given an empty text dropped
proc sized_targets_edited {name changes} {
    global sized_build sized_targets
    set lines {}
    set found {}
    foreach line [split [string trimright [sized_read $sized_targets] \n] \n] {
        set fields [split $line \t]
        set target [lindex $fields 0]
        if {[dict exists $changes $target] && ![string match "#*" $line]} {
            lappend found $target
            if {[dict get $changes $target] eq ""} {
                continue
            }
            lset fields 1 [dict get $changes $target]
            set line [join $fields \t]
        }
        lappend lines $line
    }
    if {[llength $found] != [dict size $changes]} {
        error "the targets table lacks one of [dict keys $changes]"
    }
    set path [file join $sized_build targets_$name.txt]
    sized_write $path [join $lines \n]\n
    return $path
}

# Copy of the targets table with some values changed
proc sized_targets_with {name changes} {
    return [sized_targets_edited $name [dict map {target value} $changes {format %.10g $value}]]
}

# Expect the sizing to stop at one target with one line and no file
proc sized_stops {name target targets} {
    global sized_out
    set result [sized_run $targets $sized_out]
    set message [dict get $result message]
    set ok [expr {[dict get $result code] == 1 && [lindex [dict get $result errorcode] 0] eq "SIZING" &&
        $target in [lrange [dict get $result errorcode] 1 end] &&
        [string first \n $message] < 0 && [string first $target $message] >= 0 && ![dict get $result written]}]
    if {[dict get $result code] == 0} {
        set message "sizing passed and wrote [file tail $sized_out]"
    }
    report $name $ok "errorcode '[dict get $result errorcode]', written [dict get $result written]: $message"
}

# Expect two numbers within a relative tolerance
proc sized_near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}]
    report $name $ok [format "%.8g against %.8g, tolerance %.3g %%" $value $expected [expr {100 * $tolerance}]]
}

# Expect a refusal whose message holds a pattern
proc sized_refuses {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] $message
}

# Rows of [[spec]] in a limits file, with name, figure, min, max and unit where given
proc sized_specs {path} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set rows {}
    set row {}
    set inside 0
    foreach line [split [sized_read $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$table eq "spec" && [string match {\[\[*} $line]}]
            set row {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: '$line' is not a key and a value"
        }
        if {$key ni {name figure min max unit}} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "$path: $key '$value' is neither a string nor a number"
        }
        dict set row $key $value
    }
    if {$inside} {
        lappend rows $row
    }
    return $rows
}

# Factor from a specification unit to a targets unit
proc sized_unit_factor {from to} {
    if {$from eq $to} {
        return 1
    }
    set factors {{e- rms} e- 1 V mV 1000}
    foreach {spec target factor} $factors {
        if {$from eq $spec && $to eq $target} {
            return $factor
        }
    }
    return ""
}

# Every limit of a targets table against its specification row: name to {ok detail}
# A limit NAME_min or NAME_max is the min or max of the row NAME
proc sized_limits {targets_path toml_path} {
    set targets [sizing::read_targets $targets_path]
    set specs [sized_specs $toml_path]
    set results [dict create]
    dict for {name entry} $targets {
        if {[dict get $entry kind] ne "limit"} {
            continue
        }
        set value [dict get $entry value]
        set unit [dict get $entry unit]
        if {![regexp {^(.+)_(min|max)$} $name -> row bound]} {
            dict set results $name [list 0 "$name ends in neither _min nor _max"]
            continue
        }
        set found {}
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq $row} {
                lappend found $spec
            }
        }
        if {[llength $found] != 1} {
            dict set results $name [list 0 "[llength $found] rows named $row in the specification, not 1"]
            continue
        }
        set spec [lindex $found 0]
        if {![dict exists $spec $bound] || ![dict exists $spec unit]} {
            dict set results $name [list 0 "the $row row has no $bound or no unit"]
            continue
        }
        set factor [sized_unit_factor [dict get $spec unit] $unit]
        if {$factor eq ""} {
            dict set results $name [list 0 "no factor from [dict get $spec unit] to $unit"]
            continue
        }
        set converted [expr {[dict get $spec $bound] * $factor}]
        dict set results $name [list [expr {$converted == $value}] \
            "target $value $unit, specification $row $bound [dict get $spec $bound] [dict get $spec unit], so $converted $unit"]
    }
    return $results
}

# Copy of the table folder under build
proc sized_data {name} {
    global root sized_build
    set folder [file join $sized_build data_$name]
    file delete -force $folder
    file copy [file join $root sizing data] $folder
    return $folder
}

# Data lines of a table text and the index of its middle one
proc sized_rows {lines} {
    set rows {}
    set index 0
    foreach line $lines {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend rows $index
        }
        incr index
    }
    return $rows
}

# Table text cut off in the middle of its middle row
proc sized_cut {text} {
    set lines [split $text \n]
    set rows [sized_rows $lines]
    set index [lindex $rows [expr {[llength $rows] / 2}]]
    set line [lindex $lines $index]
    return [join [concat [lrange $lines 0 [expr {$index - 1}]] [list [string range $line 0 [expr {[string length $line] / 2 - 1}]]]] \n]
}

# Table text with a letter in one number of its middle row
proc sized_garble {text column} {
    set lines [split $text \n]
    set header [lsearch -inline -glob $lines "# columns: *"]
    set position [lsearch -exact [lrange $header 2 end] $column]
    if {$position < 0} {
        error "no column $column"
    }
    set rows [sized_rows $lines]
    set index [lindex $rows [expr {[llength $rows] / 2}]]
    set fields [split [lindex $lines $index] \t]
    set field [lindex $fields $position]
    lset fields $position [string index $field 0]x[string range $field 1 end]
    lset lines $index [join $fields \t]
    return [join $lines \n]
}

# Reference table text with its rows reordered or a candidate's ratios replaced
proc sized_reference {text first ratios} {
    set lines [split [string trimright $text \n] \n]
    set head {}
    set rows [dict create]
    foreach line $lines {
        if {[string match "#*" $line]} {
            lappend head $line
        } else {
            dict lappend rows [lindex [split $line \t] 0] $line
        }
    }
    set order [concat [list $first] [lsearch -all -inline -not -exact [dict keys $rows] $first]]
    set body {}
    foreach candidate $order {
        foreach line [dict get $rows $candidate] {
            set fields [split $line \t]
            set key "[lindex $fields 1] [lindex $fields 2]"
            if {[dict exists $ratios $candidate $key]} {
                lset fields 4 [format %.6g [dict get $ratios $candidate $key]]
            }
            lappend body [join $fields \t]
        }
    }
    return [join [concat $head $body] \n]\n
}

# Candidate of the reference choice on a table folder
proc sized_reference_choice {folder} {
    global sized_targets
    set sizing::data $folder
    sizing::forget_tables
    set design [dict create targets [sizing::read_targets $sized_targets] reasons {}]
    sizing::choose_reference design
    return [dict get $design reference candidate]
}

puts "  limits against the specification"
set sized_toml [file join $root signoff channel.limits.toml]
set sized_limit_names {enc_max gain_min peaking_min peaking_max avdd_current_max psrr_min baseline_sigma_max}
if {[catch {sized_limits $sized_targets $sized_toml} sized_results]} {
    report "limits of the targets table read against the specification" 0 $sized_results
} else {
    report "targets table holds exactly the seven limits of the specification" \
        [expr {[lsort [dict keys $sized_results]] eq [lsort $sized_limit_names]}] [dict keys $sized_results]
    dict for {name result} $sized_results {
        report "limit $name equals the specification" {*}$result
    }
}
if {[catch {sized_limits [file join $root tests cases sizing_targets_differs.txt] $sized_toml} sized_results]} {
    report "limit enc_max off the specification is caught" 0 $sized_results
} else {
    set sized_failing [dict keys [dict filter $sized_results script {name result} {expr {![lindex $result 0]}}]]
    report "limit enc_max off the specification is caught" [expr {$sized_failing eq "enc_max"}] \
        "failing: $sized_failing; [lindex [dict get $sized_results enc_max] 1]"
}
if {[catch {sized_limits $sized_targets [file join $root tests cases sizing_limits_lacking.toml]} sized_results]} {
    report "specification without its psrr row is caught" 0 $sized_results
} else {
    set sized_failing [dict keys [dict filter $sized_results script {name result} {expr {![lindex $result 0]}}]]
    report "specification without its psrr row is caught" [expr {$sized_failing eq "psrr_min"}] \
        "failing: $sized_failing; [lindex [dict get $sized_results psrr_min] 1]"
}
sized_refuses "specification reader refuses a missing file" "*no limits file*" \
    {sized_specs [file join $sized_build nokit.limits.toml]}

puts "  picks in both orders"
foreach {values mode expected} {{1 2} greatest 1 {2 1} greatest 0 {1 2} least 0 {2 1} least 1
        {5 5} greatest 0 {5 5} least 0 {3 1 3} greatest 0 {1 3 1} least 0} {
    set index [sizing::extreme $values $mode]
    report "extreme $mode of $values is index $expected" [expr {$index == $expected}] $index
}
foreach {values mode expected} {{{tt 27} 1.0 {ff 85} 2.0} greatest {{ff 85} 2.0} {{ff 85} 2.0 {tt 27} 1.0} greatest {{ff 85} 2.0}
        {{tt 27} 1.0 {ff 85} 2.0} least {{tt 27} 1.0} {{ff 85} 2.0 {tt 27} 1.0} least {{tt 27} 1.0}
        {{ss -20} 4 {ff 85} 4} greatest {{ss -20} 4} {{ff 85} 4 {ss -20} 4} greatest {{ff 85} 4}
        {{ss -20} 4 {ff 85} 4} least {{ss -20} 4} {{ff 85} 4 {ss -20} 4} least {{ff 85} 4}} {
    set picked [sizing::worst $values $mode]
    report "worst $mode of {$values} is {$expected}" [expr {$picked eq $expected}] $picked
}
lassign [sizing::crrc_peak 1e-6 0.3e-6] sized_time sized_value
lassign [sizing::crrc_peak 0.3e-6 1e-6] sized_time_swapped sized_value_swapped
report "crrc_peak of 1 and 0.3 us equals crrc_peak of 0.3 and 1 us" \
    [expr {abs($sized_time - $sized_time_swapped) <= 1e-12 * $sized_time && abs($sized_value - $sized_value_swapped) <= 1e-12 * $sized_value}] \
    [format "%.12g s, %.12g /s against %.12g s, %.12g /s" $sized_time $sized_value $sized_time_swapped $sized_value_swapped]

# Reference candidates and their worst ratios, read apart from the sizing
set sized_table [sizing::read_table [file join $root sizing data reference.txt]]
set sized_ratios [dict create]
foreach row [dict get $sized_table rows] {
    lassign $row candidate corner temp iref ratio
    dict set sized_ratios $candidate "$corner $temp" $ratio
}
set sized_worsts [dict create]
dict for {candidate ratios} $sized_ratios {
    dict set sized_worsts $candidate [tcl::mathfunc::max {*}[dict values $ratios]]
}
set sized_best [lindex [sizing::worst $sized_worsts least] 0]
set sized_other [lindex [lsearch -all -inline -not -exact [dict keys $sized_worsts] $sized_best] 0]
set sized_text [sized_read [file join $root sizing data reference.txt]]
if {[catch {
    report "reference choice picks $sized_best, the smaller worst ratio" \
        [expr {[sized_reference_choice [file join $root sizing data]] eq $sized_best}] $sized_worsts

    set folder [sized_data reference_swapped]
    sized_write [file join $folder reference.txt] [sized_reference $sized_text $sized_best {}]
    set picked [sized_reference_choice $folder]
    report "reference choice with $sized_best's rows first picks $sized_best" [expr {$picked eq $sized_best}] $picked

    # Give the other candidate the chosen one's ratios, a thousandth smaller
    set ratios [dict create]
    dict for {key value} [dict get $sized_ratios $sized_best] {
        dict set ratios $sized_other $key [expr {$value * 0.999}]
    }
    foreach first [list $sized_other $sized_best] {
        set folder [sized_data reference_other_$first]
        sized_write [file join $folder reference.txt] [sized_reference $sized_text $first $ratios]
        set picked [sized_reference_choice $folder]
        report "reference choice with a smaller worst ratio for $sized_other and $first first picks $sized_other" \
            [expr {$picked eq $sized_other}] $picked
    }
} message]} {
    report "reference choice on copies of its table" 0 $message
}
set sizing::data [file join $root sizing data]
sizing::forget_tables

puts "  tables missing, cut off and garbled"
foreach {table column} {pfet_g5v0d10v5.txt gm reference.txt ratio mim_extracted.txt per_area} {
    set text [sized_read [file join $root sizing data $table]]
    foreach {defect label} {missing "without" cut "with a row cut off in" garbled "with a garbled number in"} {
        set folder [sized_data [file rootname $table]_$defect]
        set path [file join $folder $table]
        switch $defect {
            missing {file delete $path}
            cut {sized_write $path [sized_cut $text]}
            garbled {sized_write $path [sized_garble $text $column]}
        }
        set sizing::data $folder
        set result [sized_run $sized_targets $sized_out]
        set message [dict get $result message]
        report "sizing $label $table fails naming it and writes nothing" \
            [expr {[dict get $result code] == 1 && [string first $table $message] >= 0 && [string first \n $message] < 0 &&
                ![dict get $result written]}] "written [dict get $result written]: $message"
    }
}
set sizing::data [file join $root sizing data]
sizing::forget_tables

puts "  targets reader"
set sized_cases [file join $root tests cases]
sized_refuses "targets reader refuses a missing table" "*no targets table*" \
    {sizing::read_targets [file join $sized_build nokit_targets.txt]}
sized_refuses "targets reader refuses a line of 4 fields" "*line 3 has 4 fields, not 5*" \
    {sizing::read_targets [file join $sized_cases sizing_targets_fields.txt]}
sized_refuses "targets reader refuses a garbled value" "*gives '10uV' for gain_min*" \
    {sizing::read_targets [file join $sized_cases sizing_targets_garbled.txt]}
sized_refuses "targets reader refuses an unknown kind" "*kind 'spec'*" \
    {sizing::read_targets [file join $sized_cases sizing_targets_kind.txt]}
sized_refuses "targets reader refuses a name given twice" "*names enc_max twice*" \
    {sizing::read_targets [file join $sized_cases sizing_targets_twice.txt]}

# Read the follower's row, then size without it and with its value garbled
set sized_table_targets [sizing::read_targets $sized_targets]
report "follower_current reads 5 uA, kind target, from the targets table" \
    [expr {[sizing::target $sized_table_targets follower_current] == 5 &&
        [dict get $sized_table_targets follower_current unit] eq "uA" && [dict get $sized_table_targets follower_current kind] eq "target"}] \
    [dict get $sized_table_targets follower_current]
foreach {label case text pattern} {
    "without a follower_current row" follower_missing "" "*targets table has no follower_current*"
    "with follower_current garbled to 5uA" follower_garbled 5uA "*gives '5uA' for follower_current*"
} {
    set result [sized_run [sized_targets_edited $case [dict create follower_current $text]] $sized_out]
    report "sizing $label fails naming it and writes nothing" \
        [expr {[dict get $result code] == 1 && [string match $pattern [dict get $result message]] &&
            [string first \n [dict get $result message]] < 0 && ![dict get $result written]}] \
        "written [dict get $result written]: [dict get $result message]"
}

puts "  noise library against second calculations"
set sized_q 1.602176634e-19
set sized_e [expr {exp(1.0)}]
set sized_pi [expr {acos(-1.0)}]
set sized_c 2.83e-12
set sized_sv [expr {2.48e-9 ** 2}]
set sized_tau 1e-6
sized_near "enc_white against enc_numeric of a flat density" [sizing::enc_white $sized_c $sized_sv $sized_tau] \
    [sizing::enc_numeric [list apply {{c s f} {expr {$c * $c * $s}}} $sized_c $sized_sv] $sized_tau] 0.005
foreach slope {1 0.88} {
    sized_near "enc_flicker of slope $slope against enc_numeric of its density" \
        [sizing::enc_flicker $sized_c 1e-13 $slope $sized_tau] \
        [sizing::enc_numeric [list apply {{c k n f} {expr {$c * $c * $k / pow($f, $n)}}} $sized_c 1e-13 $slope] $sized_tau] 0.005
}
set sized_si [expr {2 * $sized_q * 1e-9}]
sized_near "enc_parallel of 1 nA shot noise against enc_numeric of its density" [sizing::enc_parallel $sized_si $sized_tau] \
    [sizing::enc_numeric [list apply {{s pi f} {expr {$s / (2 * $pi * $f) ** 2}}} $sized_si $sized_pi] $sized_tau] 0.005
sized_near "enc_white of 2.83 pF, 2.48 nV/rtHz and 1 us against e Ct en / sqrt(8 tau) / q" \
    [sizing::enc_white $sized_c $sized_sv $sized_tau] [expr {$sized_e * $sized_c * 2.48e-9 / sqrt(8 * $sized_tau) / $sized_q}] 1e-12
sized_near "enc_white of 2.83 pF, 2.48 nV/rtHz and 1 us against 42.1 e-" [sizing::enc_white $sized_c $sized_sv $sized_tau] 42.1 0.001
foreach {frequency r c} {100e3 1e9 6.76e-12 100e3 1e9 0.38e-12} {
    set x [expr {2 * $sized_pi * $frequency * $r * $c}]
    sized_near [format "ladder_db of two equal sections at w R C %.4g against 20 log10 |1 + 3 j w R C - (w R C)^2|" $x] \
        [sizing::ladder_db $frequency $r $c $r $c] [expr {20 * log10(hypot(1 - $x * $x, 3 * $x))}] 1e-9
}
sized_near "ladder_db at w R C 1 against 20 log10 3" [sizing::ladder_db [expr {1 / (2 * $sized_pi * 1e-3)}] 1e9 1e-12 1e9 1e-12] \
    [expr {20 * log10(3)}] 1e-9

# Tabled row in the middle of tt 27 C, L 1 um, W 100 um
set sized_device_table [sizing::read_table [file join $root sizing data pfet_g5v0d10v5.txt]]
set sized_device_rows [sizing::select $sized_device_table {corner tt temp 27 l 1 w 100}]
set sized_row [lindex $sized_device_rows [expr {[llength $sized_device_rows] / 2}]]
set sized_id [lindex $sized_row [sizing::column $sized_device_table id]]
set sized_device [sizing::device_at pfet tt 27 1 100 $sized_id]
foreach column {gm white cgg flicker} {
    sized_near "device_at pfet tt 27 C L 1 W 100 at [format %g $sized_id] A returns the row's $column" \
        [dict get $sized_device $column] [lindex $sized_row [sizing::column $sized_device_table $column]] 1e-9
}
set sized_ids [lmap row $sized_device_rows {lindex $row [sizing::column $sized_device_table id]}]
set sized_id_low [lindex $sized_ids [sizing::extreme $sized_ids least]]
set sized_id_high [lindex $sized_ids [sizing::extreme $sized_ids greatest]]
set sized_single [sizing::device_at pfet tt 27 1 150 2.5e-5]
set sized_double [sizing::device_at pfet tt 27 1 300 5e-5]
sized_near "device_at doubles gm at twice W and current" [dict get $sized_double gm] [expr {2 * [dict get $sized_single gm]}] 1e-12
sized_refuses "device_at refuses a density below the table" "*lies outside the table*" \
    {sizing::device_at pfet tt 27 1 100 [expr {$sized_id_low * 0.99}]}
sized_refuses "device_at refuses a density above the table" "*lies outside the table*" \
    {sizing::device_at pfet tt 27 1 100 [expr {$sized_id_high * 1.01}]}
lassign [sizing::crrc_peak 1e-6 1e-6] sized_time sized_value
report "crrc_peak of equal constants gives tau and 1/(e tau)" \
    [expr {abs($sized_time - 1e-6) <= 1e-15 && abs($sized_value - 1 / ($sized_e * 1e-6)) <= 1e-12 / ($sized_e * 1e-6)}] \
    [format "%.12g s, %.12g /s" $sized_time $sized_value]

puts "  committed targets"
set sized_result [sized_run $sized_targets $sized_out]
report "committed targets pass the sizing and write the parameter file" \
    [expr {[dict get $sized_result code] == 0 && [file exists $sized_out]}] [dict get $sized_result message]
if {[dict get $sized_result code] != 0} {
    report "cases on the committed design run" 0 "the committed sizing fails, so the cases on its figures and its parameter file cannot run"
    return
}
set sized_design [dict get $sized_result design]

# Committed figures
set sized_figures [dict create]
dict for {key value} [dict get $sized_design enc_points] {
    dict set sized_figures enc $key [dict get $value terms total]
}
dict for {key value} [dict get $sized_design psrr_points] {
    dict set sized_figures psrr $key [dict get $value psrr_db]
}
lassign [sizing::worst [dict get $sized_figures enc] greatest] sized_enc_key sized_enc
lassign [sizing::worst [dict get $sized_design gain_points] least] sized_gain_key sized_gain
lassign [sizing::worst [dict get $sized_design a0] least] sized_a0_key sized_a0
lassign [sizing::worst [dict get $sized_figures psrr] least] sized_psrr_key sized_psrr
set sized_sigma [dict get $sized_design offset sigma]
set sized_sigma_least [expr {$sized_sigma * sqrt([dict get $sized_design offset area] /
    double([lindex $sizing::offset_areas end]))}]
puts [format "  greatest ENC %.3f e- at %s, least gain %.4f uV/e- at %s, least A0 %.1f at %s, least PSRR %.3f dB at %s, sigma %.4f mV (%.4f mV at %s um2)" \
    $sized_enc $sized_enc_key $sized_gain $sized_gain_key $sized_a0 $sized_a0_key $sized_psrr $sized_psrr_key \
    $sized_sigma $sized_sigma_least [lindex $sizing::offset_areas end]]

puts "  follower branch"
set sized_follower [expr {1e-6 * [sizing::target [dict get $sized_design targets] follower_current]}]
report "branches hold the follower at follower_current" \
    [expr {[dict exists $sized_design branches follower] && [dict get $sized_design branches follower] == $sized_follower}] \
    [dict get $sized_design branches]
set sized_off {}
foreach point [sizing::points] {
    set key [sizing::point_key {*}$point]
    set expected [expr {$sized_follower * [dict get $sized_design reference ratios $key]}]
    if {![dict exists $sized_design current_points $key follower]} {
        lappend sized_off "$key: no follower"
        continue
    }
    set value [dict get $sized_design current_points $key follower]
    if {abs($value - $expected) > 1e-9 * $expected} {
        lappend sized_off [format "%s: %.4g A against %.4g A" $key $value $expected]
    }
}
report "follower current at every point is follower_current times the reference ratio" [expr {$sized_off eq ""}] \
    [join $sized_off "; "]

puts "  targets just past their limits"

# Budget: the tail needs one step of 2 uA beside the other branches
# Take the follower from its target, so that a budget that leaves it out passes this limit and fails the case
set sized_others $sized_follower
dict for {name value} [dict get $sized_design branches] {
    if {$name ni {tail follower}} {
        set sized_others [expr {$sized_others + $value}]
    }
}
set sized_chosen [dict get $sized_design reference]
set sized_worst_ratio [dict get $sized_chosen ratios [dict get $sized_chosen worst]]
set sized_margin [sizing::target [dict get $sized_design targets] current_margin]
set sized_current [expr {1e6 * ($sized_others + 2e-6) * $sized_worst_ratio / (1 - $sized_margin) * (1 - 1e-4)}]
set sized_copy [sized_targets_with avdd_past [dict create avdd_current_max $sized_current]]
set sized_stdout [file join $sized_build avdd_past.stdout]
set sized_stderr [file join $sized_build avdd_past.stderr]
file delete -force $sized_out
set sized_code [catch {exec [info nameofexecutable] [file join $root sizing size.tcl] -targets $sized_copy $sized_out \
    >$sized_stdout 2>$sized_stderr} sized_message sized_options]
set sized_status [expr {[lindex [dict get $sized_options -errorcode] 0] eq "CHILDSTATUS" ?
    [lindex [dict get $sized_options -errorcode] 2] : $sized_code}]
set sized_lines [split [string trimright [sized_read $sized_stderr] \n] \n]
set sized_quoted [expr {[regexp {take ([0-9.]+) uA of} [lindex $sized_lines 0] -> sized_taken] &&
    abs($sized_taken - 1e6 * $sized_others) <= 0.05}]
report "avdd_current_max just below the branches and the least tail stops the command line" \
    [expr {$sized_status == 1 && [llength $sized_lines] == 1 && [string match "*avdd_current_max*" [lindex $sized_lines 0]] &&
        $sized_quoted && ![file exists $sized_out] && ![file exists $sized_out.part]}] \
    [format "%.4f uA for %.3f uA of other branches at worst ratio %.4f: exit %s, %d lines on stderr: %s" \
        $sized_current [expr {1e6 * $sized_others}] $sized_worst_ratio $sized_status [llength $sized_lines] [join $sized_lines " / "]]

# Check that the same limit leaves a tail step when the follower is left out
set sized_left [expr {1e-6 * $sized_current / $sized_worst_ratio * (1 - $sized_margin) - ($sized_others - $sized_follower)}]
report "avdd_current_max of that case leaves a tail step without the follower" [expr {$sized_left >= 2e-6}] \
    [format "%.3f uA left for the tail without %.1f uA of follower" [expr {1e6 * $sized_left}] [expr {1e6 * $sized_follower}]]

# Least ENC at tt 27 C over every count of pole-zero copies that the gain step lets through
set sized_encs {}
set sized_trial $sized_design
for {set copies $sizing::copies_from} {$copies <= $sizing::copies_to} {incr copies 2} {
    set shaper [sizing::shaper_for $sized_trial $copies]
    if {abs(double([dict get $shaper cd_units]) / [dict get $shaper cfb_units] / [dict get $shaper wanted] - 1) > $sizing::gain_step} {
        continue
    }
    dict set sized_trial shaper $shaper
    lappend sized_encs [dict get [sizing::enc_terms $sized_trial tt 27] terms total]
}
set sized_enc_least [lindex $sized_encs [sizing::extreme $sized_encs least]]
puts [format "  least reachable ENC at tt 27 C %.3f e- over %d counts of copies" $sized_enc_least [llength $sized_encs]]

# Window of the RC corners: peaking_min over the least ratio meets peaking_max over the greatest
set sized_rc [dict get $sized_design shaper rc_ratios]
set sized_rc_least [lindex $sized_rc [sizing::extreme $sized_rc least]]
set sized_rc_greatest [lindex $sized_rc [sizing::extreme $sized_rc greatest]]
set sized_targets_dict [dict get $sized_design targets]
set sized_peaking_low [expr {[sizing::target $sized_targets_dict peaking_max] * $sized_rc_least / $sized_rc_greatest * (1 + 1e-4)}]
set sized_peaking_high [expr {[sizing::target $sized_targets_dict peaking_min] * $sized_rc_greatest / $sized_rc_least * (1 - 1e-4)}]

foreach {name target value} [list \
        "a0_min just above the least A0 stops the sizing" a0_min [expr {$sized_a0 * (1 + 1e-4)}] \
        "enc_design just below the least reachable ENC stops the sizing" enc_design [expr {$sized_enc_least * (1 - 1e-4)}] \
        "peaking_min just past the RC window stops the sizing" peaking_min $sized_peaking_low \
        "peaking_max just past the RC window stops the sizing" peaking_max $sized_peaking_high \
        "enc_max just below the greatest ENC stops the sizing" enc_max [expr {$sized_enc * (1 - 1e-4)}] \
        "gain_min just above the least gain stops the sizing" gain_min [expr {$sized_gain * (1 + 1e-4)}] \
        "psrr_min just above the least PSRR stops the sizing" psrr_min [expr {$sized_psrr * (1 + 1e-4)}] \
        "baseline_sigma_design below the smallest reachable sigma stops the sizing" baseline_sigma_design \
            [expr {$sized_sigma_least * (1 - 1e-4)}] \
        "baseline_sigma_max just below the baseline sigma stops the sizing" baseline_sigma_max \
            [expr {$sized_sigma * (1 - 1e-4)}]] {
    puts [format "  %s %.8g" $target $value]
    sized_stops $name $target [sized_targets_with ${target}_past [dict create $target $value]]
}

puts "  targets just inside their limits"
set sized_inside [dict create enc_max [expr {$sized_enc * (1 + 1e-4)}] gain_min [expr {$sized_gain * (1 - 1e-4)}] \
    a0_min [expr {$sized_a0 * (1 - 1e-4)}] psrr_min [expr {$sized_psrr * (1 - 1e-4)}] \
    baseline_sigma_design [expr {$sized_sigma_least * (1 + 1e-4)}]]
set sized_result [sized_run [sized_targets_with inside $sized_inside] $sized_out]
report "targets just inside every limit pass the sizing and write the parameter file" \
    [expr {[dict get $sized_result code] == 0 && [file exists $sized_out]}] [dict get $sized_result message]
if {[dict get $sized_result code] == 0} {
    set sized_inside_design [dict get $sized_result design]
    set sized_encs [dict create]
    dict for {key value} [dict get $sized_inside_design enc_points] {
        dict set sized_encs $key [dict get $value terms total]
    }
    set sized_psrrs [dict create]
    dict for {key value} [dict get $sized_inside_design psrr_points] {
        dict set sized_psrrs $key [dict get $value psrr_db]
    }
    foreach {name target value below} [list \
            "enc_max just above the greatest ENC is met" enc_max [lindex [sizing::worst $sized_encs greatest] 1] 1 \
            "gain_min just below the least gain is met" gain_min \
                [lindex [sizing::worst [dict get $sized_inside_design gain_points] least] 1] 0 \
            "a0_min just below the least A0 is met" a0_min [lindex [sizing::worst [dict get $sized_inside_design a0] least] 1] 0 \
            "psrr_min just below the least PSRR is met" psrr_min [lindex [sizing::worst $sized_psrrs least] 1] 0 \
            "baseline_sigma_design just above the smallest reachable sigma is met" baseline_sigma_design \
                [dict get $sized_inside_design offset sigma] 1] {
        set limit [dict get $sized_inside $target]
        report $name [expr {$below ? $value <= $limit : $value >= $limit}] [format "%.8g against %s %.8g" $value $target $limit]
    }
}

puts "  parameter file"
set sized_committed [file join $root design channel_params.spice]
set sized_lines [split [string trimright [sized_read $sized_committed] \n] \n]
report "parameter file begins with its title and generator lines" \
    [expr {[lrange $sized_lines 0 1] eq {{* Channel parameters} {* generated by sizing/size.tcl (make sizing), do not edit}}}] \
    [join [lrange $sized_lines 0 1] " / "]
set sized_bad {}
set sized_count 0
set sized_params [dict create]
foreach line [lrange $sized_lines 2 end] {
    if {$line eq "" || [string match "\\**" $line]} {
        continue
    }
    incr sized_count
    if {![regexp {^\.param ([a-z][a-z0-9_]*)=(\S+)$} $line -> name value] || ![string is double -strict $value] ||
            [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        lappend sized_bad $line
    } else {
        dict set sized_params $name $value
    }
}
report "every other line of the parameter file is a .param of a number" [expr {$sized_count > 0 && $sized_bad eq ""}] \
    "$sized_count .param lines, not of the form: [join $sized_bad { / }]"

# Follower current from its target, reference current from the chosen candidate's iref at tt 27 C
set sized_iref [expr {1e-6 * [sizing::value $sized_table \
    [list candidate [dict get $sized_design reference candidate] corner tt temp 27] iref]}]
foreach {name expected about} [list follower_current $sized_follower "the target in A" \
        reference_current $sized_iref "the chosen reference's iref at tt 27 C in A"] {
    set value [expr {[dict exists $sized_params $name] ? [dict get $sized_params $name] : "none"}]
    report "parameter file carries $name, $about" \
        [expr {[string is double -strict $value] && abs($value - $expected) <= 1e-6 * $expected}] \
        [format "%s against %.6g" $value $expected]
}
sizing::write_parameters $sized_design $sized_out
report "parameter file equals what the sizing writes now" \
    [expr {[sized_read $sized_out] eq [sized_read $sized_committed]}] "[file tail $sized_out] against $sized_committed"
set sized_nan $sized_design
dict set sized_nan pair finger nan
set sized_path [file join $sized_build nan_params.spice]
file delete -force $sized_path $sized_path.part
set sized_code [catch {sizing::write_parameters $sized_nan $sized_path} sized_message]
report "parameter writer refuses a finger of nan and leaves no file" \
    [expr {$sized_code == 1 && [string match "*pair_w*nan*" $sized_message] && ![file exists $sized_path] &&
        ![file exists $sized_path.part]}] $sized_message

puts [format "  hand sizing tests took %.1f s" [expr {([clock milliseconds] - $sized_started) / 1000.0}]]
