# Channel netlist against the sizing

source [file join [file dirname [file normalize [info script]]] checks.tcl]

namespace eval channel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root design channel.spice]
    variable benches [file join $root benches]

    # Same gmin as the sign-off runs, because the default moves the feedback resistance by 13 %
    variable options ".option gmin=1e-15"

    # Tolerances: relative, and the least start-up ratio
    variable gain_tolerance 0.10
    variable peaking_tolerance 0.03
    variable branch_tolerance 0.30
    variable sum_tolerance 0.02
    variable startup_least 0.8

    # AVDD branches of the netlist by instance path under XDUT. The bias branch is every PMOS of the
    # bias block with its source on AVDD, and the tail cascode's resistor. The start-up devices are
    # left out, because they carry next to nothing once the reference runs
    variable branches {
        reference {xreference.xmirror xreference.xdiode}
        tail {xcsa.xtail}
        follower {xfollower.xsource}
        shaper {xshaper.xtail xshaper.xsource}
        buffer {xbuffer.xtail xbuffer.xsource}
        bias {xbias.xncsource xbias.xfirstsource xbias.xseconddiode xbias.xthirdsource
            xbias.xfourthsource xbias.xnanosource xbias.xholderc xbias.xtcres}
        divider {xbias.xdivtop}
    }

    # The bench's rated load. The buffer's source passes its current to OUT, so it is taken out of
    # the buffer's branch to count it once
    variable load_element rload
    variable load_passes buffer

    # Start-up: point, reference device, supply ramp, run length and largest time step
    variable startup_corner ss
    variable startup_temp -20
    variable reference_device xreference.xdiode
    variable ramp 10e-6
    variable startup_stop 60e-6
    variable startup_step 50e-9
}

# Bench text

proc channel::read_text {path} {
    if {![file readable $path]} {
        return -code error "channel: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Index of the line that holds nothing but a dot keyword, or with -all every such index
proc channel::keyword {lines word {all ""}} {
    return [lsearch {*}$all -nocase -regexp $lines "^\\s*\\$word\\s*\$"]
}

# Lines of a bench without its title line and its final .end, with one control block
proc channel::bench_body {text name} {
    set lines [split [string trimright $text] \n]
    if {[llength $lines] < 2 || [string tolower [string trim [lindex $lines end]]] ne ".end"} {
        return -code error "channel: bench $name does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    foreach word {.control .endc .end} {
        set count [llength [channel::keyword $body $word -all]]
        set wanted [expr {$word eq ".end" ? 0 : 1}]
        if {$count != $wanted} {
            return -code error "channel: bench $name holds $count $word lines before its last line, not $wanted"
        }
    }
    if {[channel::keyword $body .endc] < [channel::keyword $body .control]} {
        return -code error "channel: bench $name closes its control block before opening it"
    }
    return $body
}

# Body of a bench file, with the project's root in place of $ROOT, which the sign-off tool sets in
# the environment
proc channel::bench {name} {
    variable root
    variable benches
    set text [string map [list {$ROOT} $root] [channel::read_text [file join $benches $name.sp]]]
    return [channel::bench_body $text $name]
}

# Lines of a bench that begin with each word, exactly one a word
proc channel::bench_lines {body name words} {
    set picked {}
    foreach word $words {
        set found [lsearch -all -inline -nocase -glob $body "$word *"]
        if {[llength $found] != 1} {
            return -code error "channel: bench $name holds [llength $found] $word lines, not one"
        }
        lappend picked [lindex $found 0]
    }
    return $picked
}

# Deck from a bench body: title, the point's models, the netlist, the bench with the parameters
# ahead of its control block, and extra control lines ahead of its .endc
proc channel::bench_deck {body title corner temp parameters {extra {}}} {
    variable netlist
    variable options
    set lines [list "* $title" {*}[sizing::header $corner $temp] $options ".include $netlist"]

    # Set the parameters after the bench's own, because the last .param of a name wins
    set settings {}
    dict for {parameter value} $parameters {
        lappend settings ".param $parameter=$value"
    }
    set control [channel::keyword $body .control]
    set ending [channel::keyword $body .endc]
    lappend lines {*}[lrange $body 0 $control-1] {*}$settings {*}[lrange $body $control $ending-1] \
        {*}$extra {*}[lrange $body $ending end] .end
    return $lines
}

# Netlist paths

# Subcircuits of a netlist: each name to a dict of its instances and their subcircuit or model
proc channel::subcircuits {text} {
    set subcircuits [dict create]
    set within ""
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set within [lindex $words 1]
            dict set subcircuits $within {}
        } elseif {$first eq ".ends"} {
            set within ""
        } elseif {$within ne "" && [string index $first 0] eq "x"} {
            set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[llength $nodes] < 2} {
                return -code error "channel: instance $first in $within names no subcircuit or model"
            }
            dict set subcircuits $within $first [lindex $nodes end]
        }
    }
    return $subcircuits
}

# Kit model at the end of a path of instances below the channel
proc channel::path_model {subcircuits path {top channel}} {
    set model $top
    foreach step [split $path .] {
        if {![dict exists $subcircuits $model $step]} {
            return -code error "channel: no instance $step in $model on the path $path"
        }
        set model [dict get $subcircuits $model $step]
    }
    if {[dict exists $subcircuits $model]} {
        return -code error "channel: the path $path ends on the subcircuit $model, not on a kit device"
    }
    return $model
}

# Vector of a probe: the path with its dots as underscores
proc channel::probe_name {path} {
    return i_[string map {. _} $path]
}

# Current of the kit device or resistor at a path under XDUT, from its inner element
proc channel::probe_expression {subcircuits path} {
    set model [channel::path_model $subcircuits $path]
    switch -glob $model {
        sky130_fd_pr__pfet_* - sky130_fd_pr__nfet_* {return "@m.xdut.$path.m$model\[id\]"}
        sky130_fd_pr__res_* {return "@r.xdut.$path.rend1\[i\]"}
    }
    return -code error "channel: the path $path ends on $model, whose current is not read"
}

# Comparisons

proc channel::gain_compare {measured expected} {
    variable gain_tolerance
    return [checks::relative "gain, uV/e-" $measured $expected $gain_tolerance]
}

proc channel::peaking_compare {code measured expected} {
    variable peaking_tolerance
    return [checks::relative "PEAK $code peaking, us" $measured $expected $peaking_tolerance]
}

# Every branch of the sizing against the netlist's, with equal sets of names
proc channel::branch_compare {measured expected} {
    variable branch_tolerance
    foreach name [dict keys $expected] {
        if {![dict exists $measured $name]} {
            return -code error "channel: the sizing's $name branch has no netlist measurement"
        }
    }
    foreach name [dict keys $measured] {
        if {![dict exists $expected $name]} {
            return -code error "channel: the netlist's $name branch has no sizing figure"
        }
    }
    set details {}
    set misses {}
    dict for {name value} $expected {
        if {[catch {checks::relative "$name, uA" [dict get $measured $name] $value $branch_tolerance} detail]} {
            lappend misses [string map {"checks: " ""} $detail]
        }
        lappend details $detail
    }
    if {[llength $misses]} {
        return -code error "channel: branches off the sizing: [join $misses {; }]"
    }
    return [join $details "; "]
}

# Sum of the netlist's branches against the supply current
proc channel::sum_compare {measured supply} {
    variable sum_tolerance
    set total 0.0
    dict for {name value} $measured {
        set total [expr {$total + [checks::number "$name branch" $value]}]
    }
    return [checks::relative "sum of the branches, uA" $total $supply $sum_tolerance iavdd_ua]
}

proc channel::startup_compare {ratio} {
    variable startup_least
    checks::number "start-up ratio" $ratio
    set detail [format "reference current 50 us after the ramp at %.4f of its operating point, least %.2f" \
        $ratio $startup_least]
    if {!($ratio >= $startup_least)} {
        return -code error "channel: $detail"
    }
    return $detail
}

# Check 1 and 2: charge bench

proc channel::charge_deck {design code} {
    set supply [sizing::target [dict get $design targets] supply]
    return [channel::bench_deck [channel::bench charge] "Charge bench on the channel netlist, PEAK $code, tt 27 C" \
        tt 27 [dict create vdd $supply peak $code ileak 0 mask 0 charge 1 recovery 0]]
}

# Gain in uV/e-, peaking in us and the baseline in V
proc channel::charge_figures {output} {
    set figures [sizing::figures $output]
    return [dict create gain [sizing::figure $figures gain_uv_per_e] peaking [sizing::figure $figures peaking_us] \
        baseline [sizing::figure $figures baseline_v]]
}

# Check 3: branch currents

# Sizing's branches in uA
proc channel::branch_sizing {design} {
    return [dict map {name value} [dict get $design branches] {expr {1e6 * $value}}]
}

# Control lines that print the current of every probe, the load's last
proc channel::branch_lines {} {
    variable netlist
    variable branches
    variable load_element
    set subcircuits [channel::subcircuits [channel::read_text $netlist]]
    set lines {}
    foreach path [concat {*}[dict values $branches]] {
        lappend lines "let [channel::probe_name $path] = [channel::probe_expression $subcircuits $path]"
    }
    lappend lines "let [channel::probe_name $load_element] = @$load_element\[i\]"
    lappend lines "print [lmap path [concat {*}[dict values $branches] $load_element] {channel::probe_name $path}]"
    return $lines
}

proc channel::supply_deck {design} {
    set supply [sizing::target [dict get $design targets] supply]
    return [channel::bench_deck [channel::bench supply] "Supply bench on the channel netlist with its branch currents, tt 27 C" \
        tt 27 [dict create vdd $supply peak 1 mask 0] [channel::branch_lines]]
}

# Branch currents and the supply current in uA; a probe's current is taken as its magnitude
proc channel::branch_figures {output} {
    variable branches
    variable load_element
    variable load_passes
    set figures [sizing::figures $output]
    set measured [dict create]
    dict for {branch paths} $branches {
        set total 0.0
        foreach path $paths {
            set total [expr {$total + 1e6 * abs([sizing::figure $figures [channel::probe_name $path]])}]
        }
        dict set measured $branch $total
    }
    set load [expr {1e6 * abs([sizing::figure $figures [channel::probe_name $load_element]])}]
    dict set measured load $load
    dict set measured $load_passes [expr {[dict get $measured $load_passes] - $load}]
    return [dict create branches $measured supply [sizing::figure $figures iavdd_ua]]
}

# Check 4: start-up at ss, -20 C

# Channel on the charge bench's detector, load and starting levels, with the controls at their reset
# levels. The supplies ramp from 0 in the transient, and the operating point takes their DC value
proc channel::startup_deck {design} {
    variable netlist
    variable reference_device
    variable ramp
    variable startup_stop
    variable startup_step
    variable startup_corner
    variable startup_temp
    variable options
    set supply [sizing::target [dict get $design targets] supply]
    set probe [channel::probe_expression [channel::subcircuits [channel::read_text $netlist]] $reference_device]
    set lines [list "* Start-up of the channel netlist from a supply ramp, $startup_corner $startup_temp C" \
        {*}[sizing::header $startup_corner $startup_temp] $options ".include $netlist"]
    set level "dc $supply pwl(0 0 $ramp $supply)"
    lappend lines "VAVDD avdd 0 $level" "VDVDD dvdd 0 $level" \
        "Vpeak1 peak1 0 0" "Vpeak0 peak0 dvdd 0" "Vtpen tpen 0 0" "Vmask mask 0 0" \
        {*}[channel::bench_lines [channel::bench charge] charge {XDUT Cdet Cload Rload .nodeset .include}]

    # Run the ramp first, from zero on every node, then the operating point on its own
    lappend lines .control "set numdgt=10" "save $probe" "tran $startup_step $startup_stop 0 $startup_step uic" \
        "let last = length(time) - 1" "let iref_end = $probe\[last\]" "let end_time = time\[last\]" \
        "print iref_end end_time" op "let iref_op = $probe" "print iref_op" .endc .end
    return $lines
}

# Reference current at the end of the run, its operating-point value and their ratio
proc channel::startup_figures {output} {
    variable startup_stop
    set figures [sizing::figures $output]
    set time [sizing::figure $figures end_time]
    if {abs($time - $startup_stop) > 1e-6 * $startup_stop} {
        return -code error [format "channel: the start-up run ends at %g s, not %g s" $time $startup_stop]
    }
    set end [sizing::figure $figures iref_end]
    set op [sizing::figure $figures iref_op]
    if {!($op > 0)} {
        return -code error [format "channel: the reference carries %g A at its operating point" $op]
    }
    return [dict create ratio [expr {$end / $op}] end $end op $op]
}
