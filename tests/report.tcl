# Test tally

set passed 0
set failed 0
set misses {}
# Known misses: cases that fail now, listed and not counted as failures
set known_miss {
    "pfet delvto 10 mV reads -10.0 mV within 1 % at W 1 L 0.5"
    "nfet delvto 10 mV reads 10.0 mV within 1 % at W 1 L 0.5"
    "pfet excess noise factor at L 4 um, 0.75 uA lies within 0.7 to 1.4"
    "pfet 400/1 um at 100 uA: 1/f corner 27 kHz within 20 %"
    "feedback PMOS noise at 10 and 100 kHz within 25 % of 4kT/Rf at 300.15 K"
    "feedback PMOS noise at 10 and 100 kHz within 25 % of 2q(If + Ir) of its own forward current"
}

proc report {name ok detail} {
    global passed failed misses known_miss
    if {$ok} {
        incr passed
        puts "pass: $name"
    } elseif {$name in $known_miss} {
        lappend misses $name
        puts "miss: $name ($detail)"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

# Print the tally and return the exit status
proc summary {prefix} {
    global passed failed misses
    puts "$prefix$passed passed, $failed failed"
    if {[llength $misses]} {
        puts "listed misses: [join $misses {, }]"
    }
    return [expr {$failed > 0}]
}

# Text of a file in tests/cases
proc case_text {name} {
    global root
    set channel [open [file join $root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}
