# Channel netlist against the sizing

# The helpers checktest::runs, check, seconds and edited come from tests/sizing_checks.tcl, which
# tests/run.tcl sources first
source [file join $root sizing channel.tcl]
source [file join $root benches levels.tcl]

namespace eval channeltest {
    variable codes {0 1 2 3}
}

# Expect a script to fail with a one-line message that matches a pattern
proc channeltest::refused {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message] && [string first \n $message] < 0}] $message
}

# Saved output with one figure's line printed twice
proc channeltest::twice {name figure} {
    set text [case_text $name]
    if {[regsub -line "^($figure = .*)$" $text "\\1\n\\1" text] != 1} {
        return -code error "no figure $figure in $name"
    }
    return $text
}

# Saved output cut off just before a line that begins with a text
proc channeltest::cut {name start} {
    set text [case_text $name]
    set at [string first "\n$start" $text]
    if {$at < 0} {
        return -code error "no line $start in $name"
    }
    return [string range $text 0 $at]
}

# Check 1: gain at PEAK 01; the run's output also serves the peaking of code 1
proc channeltest::gain {design} {
    set output ""
    checktest::check "channel gain at PEAK 01, tt 27 C, within 10 % of the sizing" {
        set start [clock milliseconds]
        set output [sizing::run channel_charge_1 [channel::charge_deck $design 1]]
        set measured [channel::charge_figures $output]
        set expected [dict get $design gain_points "tt 27"]
        puts [format "    %.3f uV/e- from the charge bench, %.3f uV/e- from the sizing; %s s" \
            [dict get $measured gain] $expected [checktest::seconds $start]]
        channel::gain_compare [dict get $measured gain] $expected
    }
    return $output
}

# Check 2: peaking of every code, one charge run a code
proc channeltest::peaking {design outputs} {
    variable codes
    foreach code $codes {
        checktest::check "channel PEAK code $code peaking at tt 27 C within 3 % of the sizing's schematic figure" {
            set start [clock milliseconds]
            if {[dict exists $outputs $code] && [dict get $outputs $code] ne ""} {
                set output [dict get $outputs $code]
                set origin "the gain check's run"
            } else {
                set output [sizing::run channel_charge_$code [channel::charge_deck $design $code]]
                set origin "its own run"
            }
            set measured [dict get [channel::charge_figures $output] peaking]
            set expected [expr {1e6 * [dict get [sizing::shaper_at $design $code schematic tt 27] peaking]}]
            puts [format "    code %d: %.4f us from the charge bench, %.4f us from the sizing; %s, %s s" \
                $code $measured $expected $origin [checktest::seconds $start]]
            channel::peaking_compare $code $measured $expected
        }
    }
}

# Check 3: branch currents of the supply bench, each against the sizing and together against AVDD
proc channeltest::branches {design} {
    set measured {}
    checktest::check "channel branch currents at tt 27 C within 30 % of the sizing's, with the same branches" {
        set start [clock milliseconds]
        set measured [channel::branch_figures [sizing::run channel_supply [channel::supply_deck $design]]]
        set branches [dict get $measured branches]
        set expected [channel::branch_sizing $design]
        foreach name [lsort -unique [concat [dict keys $expected] [dict keys $branches]]] {
            set pair {}
            foreach figures [list $branches $expected] {
                lappend pair [expr {[dict exists $figures $name] ? [format "%8.3f uA" [dict get $figures $name]] : "    none   "}]
            }
            puts [format "    %-9s %s from the netlist, %s from the sizing" $name {*}$pair]
        }
        puts [format "    sum %.3f uA against iavdd_ua %.3f uA; %s s" [tcl::mathop::+ {*}[dict values $branches]] \
            [dict get $measured supply] [checktest::seconds $start]]
        channel::branch_compare $branches $expected
    }
    checktest::check "channel branch currents add up to iavdd_ua within 2 %" {
        if {$measured eq ""} {
            error "channel: the supply bench gave no branch currents"
        }
        channel::sum_compare [dict get $measured branches] [dict get $measured supply]
    }
}

# Check 4: start-up from a supply ramp at ss, -20 C
proc channeltest::startup {design} {
    checktest::check "channel reference at ss, -20 C, carries at least 0.8 of its operating point 50 us after a 10 us supply ramp" {
        set start [clock milliseconds]
        set measured [channel::startup_figures [sizing::run channel_startup [channel::startup_deck $design]]]
        puts [format "    %.4f uA at 60 us, %.4f uA at the operating point, ratio %.4f; %s s" \
            [expr {1e6 * [dict get $measured end]}] [expr {1e6 * [dict get $measured op]}] \
            [dict get $measured ratio] [checktest::seconds $start]]
        channel::startup_compare [dict get $measured ratio]
    }
}

# Comparison limits

# A comparison just inside and just past its tolerance on both sides, and at twice and half
proc channeltest::edges {kind tolerance pattern command {expected 100.0}} {
    foreach {label factor ok} [list "just inside its tolerance above" [expr {1 + 0.999 * $tolerance}] 1 \
            "just past its tolerance above" [expr {1 + 1.001 * $tolerance}] 0 \
            "just inside its tolerance below" [expr {1 - 0.999 * $tolerance}] 1 \
            "just past its tolerance below" [expr {1 - 1.001 * $tolerance}] 0 \
            "at twice the expected figure" 2.0 0 "at half the expected figure" 0.5 0] {
        set measured [expr {$factor * $expected}]
        if {$ok} {
            checktest::runs "$kind $label accepted" {{*}$command $measured $expected}
        } else {
            channeltest::refused "$kind $label refused" $pattern {{*}$command $measured $expected}
        }
    }
}

# Sizing's branches in uA, and the netlist's with one branch replaced
proc channeltest::sized_branches {} {
    return {reference 10.2 bias 10.0 follower 5.0 shaper 16.0 buffer 12.0 load 1.0 divider 1.65 tail 176.0}
}

proc channeltest::one_branch {name measured expected} {
    set sized [channeltest::sized_branches]
    return [channel::branch_compare [dict replace $sized $name $measured] [dict replace $sized $name $expected]]
}

# Branches whose sum is a given total, against a supply current
proc channeltest::summed {total supply} {
    set branches [channeltest::sized_branches]
    return [channel::sum_compare [dict replace $branches tail [expr {$total - 55.85}]] $supply]
}

proc channeltest::limits {} {
    puts "  comparison limits"
    channeltest::edges "gain" 0.10 "checks: gain, uV/e- * off, tolerance 10 %" channel::gain_compare 12.79
    channeltest::refused "gain without a figure refused" "*gain, uV/e- from simulation is ''*" {channel::gain_compare "" 12.79}
    channeltest::refused "gain of nan refused" "*from simulation is 'nan'*" {channel::gain_compare nan 12.79}
    channeltest::refused "gain against a garbled sizing figure refused" "*from the sizing is '12.79uV'*" \
        {channel::gain_compare 12.8 12.79uV}

    channeltest::edges "PEAK 3 peaking" 0.03 "checks: PEAK 3 peaking, us * off, tolerance 3 %" {channel::peaking_compare 3} 1.811
    channeltest::refused "peaking of nan refused" "*PEAK 0 peaking, us from simulation is 'nan'*" \
        {channel::peaking_compare 0 nan 0.456}

    # Each branch on its own, both ways
    foreach name [dict keys [channeltest::sized_branches]] {
        channeltest::edges "$name branch" 0.30 "channel: branches off the sizing: $name, uA * off, tolerance 30 %" \
            [list channeltest::one_branch $name] [dict get [channeltest::sized_branches] $name]
    }
    set sized [channeltest::sized_branches]
    checktest::runs "branches equal to the sizing's accepted" {channel::branch_compare $sized $sized}
    channeltest::refused "a sizing branch with no netlist measurement refused" \
        "channel: the sizing's follower branch has no netlist measurement" \
        {channel::branch_compare [dict remove $sized follower] $sized}
    channeltest::refused "a netlist branch with no sizing figure refused" \
        "channel: the netlist's follower branch has no sizing figure" \
        {channel::branch_compare $sized [dict remove $sized follower]}
    channeltest::refused "a branch of nan refused" "*shaper, uA from simulation is 'nan'*" \
        {channel::branch_compare [dict replace $sized shaper nan] $sized}
    channeltest::refused "shaper low and tail high both named" "*shaper, uA 8 against * tail, uA 352 against *" \
        {channel::branch_compare [dict replace $sized tail 352.0 shaper 8.0] $sized}
    channeltest::refused "shaper high and tail low both named" "*shaper, uA 32 against * tail, uA 88 against *" \
        {channel::branch_compare [dict replace $sized tail 88.0 shaper 32.0] $sized}

    # Sum of the branches against a supply current of 231.85 uA
    channeltest::edges "branch sum" 0.02 "checks: sum of the branches, uA * against iavdd_ua *, tolerance 2 %" \
        channeltest::summed 231.85
    checktest::runs "branch sum equal to the supply current accepted" {channel::sum_compare $sized 231.85}
    channeltest::refused "branch sum without the tail refused" "checks: sum of the branches, uA 55.85 *" \
        {channel::sum_compare [dict remove $sized tail] 231.85}
    channeltest::refused "branch sum with a garbled branch refused" "*tail branch is '176uA'*" \
        {channel::sum_compare [dict replace $sized tail 176uA] 231.85}

    foreach {label ratio ok} {"0.8008" 0.8008 1 "0.7992" 0.7992 0 "1.0" 1.0 1 "0.0" 0.0 0 "-0.9" -0.9 0} {
        if {$ok} {
            checktest::runs "start-up ratio $label accepted" {channel::startup_compare $ratio}
        } else {
            channeltest::refused "start-up ratio $label refused" "channel: reference current * least 0.80" \
                {channel::startup_compare $ratio}
        }
    }
    channeltest::refused "start-up ratio nan refused" "*start-up ratio is 'nan'*" {channel::startup_compare nan}
    channeltest::refused "start-up ratio empty refused" "*start-up ratio is ''*" {channel::startup_compare ""}
}

# Saved outputs: read, and refused with a figure missing, garbled, printed twice or cut off
proc channeltest::readers {} {
    puts "  printed figures"
    checktest::runs "charge output read" {channel::charge_figures [case_text channel_charge.out]}
    channeltest::refused "charge output without its gain refused" "*no figure gain_uv_per_e*" \
        {channel::charge_figures [checktest::edited channel_charge.out gain_uv_per_e ""]}
    channeltest::refused "charge output with its peaking nan refused" "*peaking_us has no number: 'nan'*" \
        {channel::charge_figures [checktest::edited channel_charge.out peaking_us nan]}
    channeltest::refused "charge output with a garbled gain refused" "*gain_uv_per_e has no number*" \
        {channel::charge_figures [checktest::edited channel_charge.out gain_uv_per_e 12.5uV]}
    channeltest::refused "charge output with its gain printed twice refused" "*gain_uv_per_e printed twice*" \
        {channel::charge_figures [channeltest::twice channel_charge.out gain_uv_per_e]}
    channeltest::refused "charge output cut off before its figures refused" "*no figure*" \
        {channel::charge_figures [channeltest::cut channel_charge.out baseline_v]}

    checktest::runs "supply output read" {channel::branch_figures [case_text channel_supply.out]}
    set branches [dict get [channel::branch_figures [case_text channel_supply.out]] branches]
    report "supply output reads every branch and the load" \
        [expr {[lsort [dict keys $branches]] eq [lsort [concat [dict keys $channel::branches] load]]}] $branches
    channeltest::refused "supply output without the divider's probe refused" "*no figure i_xbias_xdivtop*" \
        {channel::branch_figures [checktest::edited channel_supply.out i_xbias_xdivtop ""]}
    channeltest::refused "supply output without iavdd_ua refused" "*no figure iavdd_ua*" \
        {channel::branch_figures [checktest::edited channel_supply.out iavdd_ua ""]}
    channeltest::refused "supply output with the tail's probe nan refused" "*i_xcsa_xtail has no number*" \
        {channel::branch_figures [checktest::edited channel_supply.out i_xcsa_xtail nan]}
    channeltest::refused "supply output with the load printed twice refused" "*i_rload printed twice*" \
        {channel::branch_figures [channeltest::twice channel_supply.out i_rload]}
    channeltest::refused "supply output cut off in its probes refused" "*no figure i_*" \
        {channel::branch_figures [channeltest::cut channel_supply.out i_xshaper_xsource]}

    checktest::runs "start-up output read" {channel::startup_figures [case_text channel_startup.out]}
    channeltest::refused "start-up output ending at 30 us refused" "*ends at 3e-05 s, not 6e-05 s*" \
        {channel::startup_figures [checktest::edited channel_startup.out end_time 3.0e-05]}
    channeltest::refused "start-up output without its operating point refused" "*no figure iref_op*" \
        {channel::startup_figures [channeltest::cut channel_startup.out iref_op]}
    channeltest::refused "start-up output with no current at the operating point refused" "*carries 0 A at its operating point*" \
        {channel::startup_figures [checktest::edited channel_startup.out iref_op 0.0]}
    channeltest::refused "start-up output with its end current garbled refused" "*iref_end has no number*" \
        {channel::startup_figures [checktest::edited channel_startup.out iref_end 4.3e-06A]}
    channeltest::refused "start-up output with its end current printed twice refused" "*iref_end printed twice*" \
        {channel::startup_figures [channeltest::twice channel_startup.out iref_end]}
}

# Decks from the benches and paths in the netlist
proc channeltest::decks {design} {
    global env root
    puts "  decks and paths"

    # Decks on a missing kit fail before ngspice runs
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root build nokit]
    channeltest::refused "charge deck with the kit at nokit refused" "*no sky130A models*" {channel::charge_deck $design 1}
    channeltest::refused "start-up deck with the kit at nokit refused" "*no sky130A models*" {channel::startup_deck $design}
    set env(PDK_ROOT) $saved

    set charge [channel::read_text [file join $root benches charge.sp]]
    set supply [channel::bench supply]

    # Supply deck: title, models, netlist, the bench in order, parameters after its own, extra lines last
    set deck [channel::supply_deck $design]
    set own [lsearch -glob $deck ".param peak=1 mask=0"]
    set settings [lsearch -glob $deck ".param peak=1"]
    set control [lsearch -exact $deck .control]
    set ending [lsearch -exact $deck .endc]
    set print [lsearch -glob $deck "print i_*"]
    report "supply deck begins with its title and the tt 27 C models" \
        [expr {[string match "\\* Supply bench*" [lindex $deck 0]] && [string match "* corner tt:*27 C" [lindex $deck 1]]}] [lrange $deck 0 1]
    report "supply deck includes the channel netlist and ends with one .end" \
        [expr {[lsearch -exact $deck ".include $channel::netlist"] > 0 && [lsearch -all -exact $deck .end] eq [expr {[llength $deck] - 1}]}] \
        [lrange $deck end-1 end]
    report "supply deck sets its parameters after the bench's own and ahead of .control" \
        [expr {$own > 0 && $settings > $own && $settings < $control && [lsearch -exact $deck ".param vdd=3.3"] < $control}] \
        "$own $settings $control"
    report "supply deck prints the probes just ahead of .endc" [expr {$print == $ending - 1 && $print > $control}] "$print $ending"
    set lost [lmap line $supply {if {$line in $deck} continue; set line}]
    report "supply deck keeps every line of the bench" [expr {[llength $lost] == 0}] $lost
    set rooted [lsearch -all -inline -glob [concat $deck [channel::startup_deck $design]] {*$ROOT*}]
    report "supply and start-up decks name the project's root in place of \$ROOT" [expr {[llength $rooted] == 0}] $rooted

    # Bench text that is cut off or doubled
    channeltest::refused "bench without its .end refused" "channel: bench charge does not end with .end" \
        {channel::bench_body [string range $charge 0 [string last .end $charge]-1] charge}
    channeltest::refused "bench with two control blocks refused" "channel: bench charge holds 2 .control lines *, not 1" \
        {channel::bench_body [string map {".endc\n" ".endc\n.control\nop\n.endc\n"} $charge] charge}
    channeltest::refused "bench with an inner .end refused" "channel: bench charge holds 1 .end lines *, not 0" \
        {channel::bench_body [string map {".control\n" ".end\n.control\n"} $charge] charge}
    channeltest::refused "bench that closes its control block first refused" "*closes its control block before opening it" \
        {channel::bench_body [string map {".control\n" ".endc\n" ".endc\n" ".control\n"} $charge] charge}
    channeltest::refused "bench file missing refused" "channel: cannot read *channel_nobench.sp" \
        {channel::read_text [file join $root tests cases channel_nobench.sp]}
    set body [channel::bench_body $charge charge]
    channeltest::refused "bench with two Rload lines refused" "channel: bench charge holds 2 Rload lines, not one" \
        {channel::bench_lines [linsert $body 5 "Rload out 0 2meg"] charge {XDUT Rload}}
    channeltest::refused "bench without a Cload line refused" "channel: bench charge holds 0 Cload lines, not one" \
        {channel::bench_lines [lsearch -all -inline -not -glob $body "Cload *"] charge {XDUT Cload}}

    # Paths in a small netlist
    set paths [channel::subcircuits [case_text channel_paths.spice]]
    foreach {path model} {xstage.xsource sky130_fd_pr__pfet_g5v0d10v5 xstage.xsink sky130_fd_pr__nfet_g5v0d10v5
            xstage.xload sky130_fd_pr__res_xhigh_po} {
        set found [channel::path_model $paths $path]
        report "path $path ends on $model" [expr {$found eq $model}] $found
    }
    set expression [channel::probe_expression $paths xstage.xload]
    report "resistor current from its inner element" [expr {$expression eq "@r.xdut.xstage.xload.rend1\[i\]"}] $expression
    set expression [channel::probe_expression $paths xstage.xsink]
    report "nfet current from its inner element" \
        [expr {$expression eq "@m.xdut.xstage.xsink.msky130_fd_pr__nfet_g5v0d10v5\[id\]"}] $expression
    channeltest::refused "path to a missing instance refused" "channel: no instance xmissing in channel_stage on the path xstage.xmissing" \
        {channel::path_model $paths xstage.xmissing}
    channeltest::refused "path from a missing top instance refused" "channel: no instance xother in channel *" \
        {channel::path_model $paths xother.xsource}
    channeltest::refused "path ending on a subcircuit refused" "channel: the path xstage ends on the subcircuit channel_stage*" \
        {channel::path_model $paths xstage}
    channeltest::refused "current of a MiM capacitor refused" "channel: the path xstage.xcap ends on sky130_fd_pr__cap_mim_m3_1*" \
        {channel::probe_expression $paths xstage.xcap}

    # Every branch path of the channel netlist
    set subcircuits [channel::subcircuits [channel::read_text $channel::netlist]]
    foreach path [concat {*}[dict values $channel::branches] $channel::reference_device] {
        checktest::runs "channel path $path ends on a kit device" {channel::probe_expression $subcircuits $path}
    }
}

# Starting levels: the reader of the operating point, and the committed file against a fresh one
proc channeltest::levels {} {
    set good "xdut.cs = 2.567\nxdut.xcsa.xdegin.t1 = 0.39\nxdut.xcsa.xin1.msky#dbody = 2.5\ni(vavdd) = -2e-4\nin = 1.497\nxdut.csa = 1.495"
    set nets [levels::nets $good]
    report "levels keep channel nets and resistor inner nodes and drop device-internal nodes" \
        [expr {$nets eq {xdut.cs 2.567 xdut.xcsa.xdegin.t1 0.39 xdut.csa 1.495}}] $nets
    channeltest::refused "levels of an output without channel nets refused" "levels: the operating point printed no channel net" \
        {levels::nets "in = 1.5\nout = 1.0"}
    channeltest::refused "garbled level refused" "levels: net xdut.cs has no level: '2.5x'" \
        {levels::nets "xdut.cs = 2.5x\nxdut.csa = 1.495"}
    channeltest::refused "NaN level refused" "levels: net xdut.cs has no level: 'nan'" \
        {levels::nets "xdut.cs = nan\nxdut.csa = 1.495"}
    channeltest::refused "level printed twice refused" "levels: net xdut.cs is printed twice" \
        {levels::nets "xdut.cs = 2.5\nxdut.cs = 2.5"}
    channeltest::refused "supply bench without its levels include refused" "levels: the supply bench includes levels.spice 0 times, not once" \
        {levels::deck [file join $::root tests cases levels_unseeded.sp]}

    # The committed file must hold the nets of the netlist as it is, within 5 mV
    set start [clock milliseconds]
    set code [catch {levels::nets [sizing::run channel_levels [levels::deck]]} fresh]
    if {$code} {
        report "levels of benches/levels.spice within 5 mV of a fresh operating point" 0 $fresh
        return
    }
    set committed [dict create]
    foreach line [split [channel::read_text $levels::output] \n] {
        if {[regexp {^\.nodeset v\((\S+)\)=(\S+)$} $line -> net level]} {
            dict set committed $net $level
        }
    }
    set worst 0.0
    set differ {}
    foreach net [lsort -unique [concat [dict keys $fresh] [dict keys $committed]]] {
        if {![dict exists $fresh $net] || ![dict exists $committed $net]} {
            lappend differ $net
            continue
        }
        set worst [expr {max($worst, abs([dict get $fresh $net] - [dict get $committed $net]))}]
    }
    puts [format "    %d nets, worst distance %.4f V; %s s" [dict size $fresh] $worst [checktest::seconds $start]]
    report "levels of benches/levels.spice within 5 mV of a fresh operating point" \
        [expr {[llength $differ] == 0 && $worst <= 0.005}] "nets in one only: $differ, worst [format %.4f $worst] V"
}

# The input pair of the netlist holds the sizing's units of two fingers on each device
proc channeltest::pair_fingers {} {
    set text [channel::read_text $channel::netlist]
    set blocks [dict create]
    foreach {whole name body} [regexp -all -inline -line -- {^\.subckt (\S+)[^\n]*\n((?:(?!\.ends)[^\n]*\n)*)} $text] {
        dict set blocks $name $body
    }
    set fingers [regexp -all -line {^x\S+ d g s b sky130_fd_pr__pfet_g5v0d10v5 } [dict get $blocks channel_pair_unit]]
    set units [regexp -all -line {^x\S+ d g s b channel_pair_unit$} [dict get $blocks channel_pair_octet]]
    set csa [dict get $blocks channel_csa]
    set input [regexp -all -line {^xin\d+ pin in cs vwell channel_pair_octet$} $csa]
    set reference [regexp -all -line {^xref\d+ pref vref cs vwell channel_pair_octet$} $csa]
    set params [channel::read_text [file join $::root design channel_params.spice]]
    regexp -line {^\.param pair_units=(\d+)$} $params -> wanted
    set detail "IN $input and VREF $reference octets of $units units of $fingers fingers, the sizing's pair_units [expr {[info exists wanted] ? $wanted : {missing}}]"
    report "input pair holds twice the sizing's pair_units fingers on each device" \
        [expr {[info exists wanted] && $fingers == 2 && $input * $units == $wanted && $reference * $units == $wanted}] $detail
}

# The supply bench refuses a false operating point: at 2.5 V IN follows the divider to 1.13 V
proc channeltest::false_state {} {
    set start [clock milliseconds]
    set deck [channel::bench_deck [channel::bench supply] "Supply bench on the channel netlist at 2.5 V" tt 27 \
        [dict create vdd 2.5 peak 1 mask 0]]
    set code [catch {sizing::run channel_false_state $deck} message]
    puts "    [checktest::seconds $start] s"
    report "supply bench at 2.5 V fails on its false operating point" \
        [expr {$code == 1 && [string match "*false operating point, IN at 1.1*" $message]}] $message
}

proc channeltest::main {} {
    global root
    puts "  sizing of the targets table"
    set start [clock milliseconds]
    if {[catch {sizing::size [file join $root sizing targets.txt]} design]} {
        report "sizing of the targets table for the channel checks" 0 $design
    } else {
        puts "    sized in [checktest::seconds $start] s"
        puts "  gain at PEAK 01"
        set output [channeltest::gain $design]
        puts "  peaking of every PEAK code"
        channeltest::peaking $design [dict create 1 $output]
        puts "  branch currents"
        channeltest::branches $design
        puts "  start-up"
        channeltest::startup $design
        channeltest::decks $design
        puts "  starting levels"
        channeltest::levels
        puts "  false operating point"
        channeltest::false_state
    }
    channeltest::limits
    channeltest::readers
    channeltest::pair_fingers
}

channeltest::main
