# Characterisation decks on the kit

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corner points: process, resistor and capacitor corner
    variable corners {tt {tt nom nom} ss {ss high high} ff {ff low low}}
    variable temperatures {-20 27 85}
}

# Nine corner points as corner and temperature pairs, tt 27 C first
proc sizing::points {} {
    variable corners
    variable temperatures
    set points {{tt 27}}
    foreach corner [dict keys $corners] {
        foreach temp $temperatures {
            if {$corner ne "tt" || $temp != 27} {
                lappend points [list $corner $temp]
            }
        }
    }
    return $points
}

# Model lines of one corner, with mismatch on or off
proc sizing::header {corner temp {mismatch 0}} {
    variable corners
    global env
    if {![dict exists $corners $corner]} {
        return -code error "sizing: unknown corner '$corner', known: [dict keys $corners]"
    }
    if {![string is double -strict $temp]} {
        return -code error "sizing: temperature '$temp' is not a number"
    }
    if {$mismatch ni {0 1}} {
        return -code error "sizing: mismatch switch '$mismatch' is not 0 or 1"
    }
    if {![info exists env(PDK_ROOT)]} {
        return -code error "sizing: PDK_ROOT is not set"
    }
    lassign [dict get $corners $corner] process res cap
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $kit]} {
        return -code error "sizing: no sky130A models under $kit"
    }
    set lines [list "* corner $corner: process $process, res $res, cap $cap, $temp C"]
    foreach {name value} [list MC_MM_SWITCH $mismatch MC_PR_SWITCH 0 corner_factor 1 \
            process_mc_factor 1 mismatch_factor 1] {
        lappend lines ".param $name=$value"
    }
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    foreach file $files {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".temp $temp"
    return $lines
}

# Run ngspice on one thread in the deck's folder; return its exit status and set the output
# The BSIM4 parameter check writes bsim4v5.out to the working directory, hence the folder
proc sizing::ngspice {deck variable} {
    global env
    upvar 1 $variable output
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    return $status
}

# Write a deck under build/sizing/FOLDER and run ngspice on one thread; return its output
proc sizing::run {folder lines} {
    variable root
    set dir [file join $root build sizing $folder]
    file mkdir $dir
    set deck [file join $dir run.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set status [sizing::ngspice $deck output]
    set channel [open [file join $dir run.out] w]
    puts $channel $output
    close $channel
    if {$status} {
        return -code error "sizing: ngspice failed on $deck: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|simulation\(s\) aborted|no simulations run|singular matrix|timestep too small} $line]} {
            return -code error "sizing: ngspice reported '[string trim $line]' on $deck"
        }
    }
    return $output
}

# Printed figures as a dict; a figure line whose value is not a number fails
proc sizing::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            return -code error "sizing: figure $name has no number: '$value'"
        }
        if {[dict exists $figures $name]} {
            return -code error "sizing: figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# One figure, refused when it was not printed
proc sizing::figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "sizing: no figure $name was printed"
    }
    return [dict get $figures $name]
}
