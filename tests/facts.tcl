# Layout facts of a painted cell
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set out [file join build test-facts]
set gdsdir [file join $out gds]
set factsdir [file join $out facts]
file delete -force $out
file mkdir $gdsdir $factsdir

source [file join $root tests report.tcl]

# Set the box to a rectangle given in nm
proc place {x1 y1 x2 y2} {
    box [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]] \
        [format %.3fum [expr {$x2 / 1000.0}]] [format %.3fum [expr {$y2 / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc frame_area {x1 y1 x2 y2 width} {
    return [expr {($x2 - $x1) * ($y2 - $y1) - ($x2 - $x1 - 2 * $width) * ($y2 - $y1 - 2 * $width)}]
}

proc name {net layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $net c $layer
}

# Contact of one kind with local interconnect and a label on it
proc contact {type x y net} {
    rect $type $x $y [expr {$x + 170}] [expr {$y + 170}]
    rect locali [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 250}] [expr {$y + 250}]
    name $net locali $x $y [expr {$x + 170}] [expr {$y + 170}]
}

# Known cell: a PMOS in an n-well, an NMOS across y in the substrate, an NMOS in a deep n-well
set cell facts_known
load $cell -silent

rect nwell -600 -600 2700 1600
rect mvpdiff 0 0 1700 1000
rect poly 600 -200 1100 1400
name PG poly 750 1250 950 1350
contact mvpdc 250 400 PL
contact mvpdc 1280 400 PR
rect mvnsd 2000 0 2410 800
contact mvnsc 2120 300 PB

# A li1 shape one grid step over the PMOS gate, metal1 shapes on two of its edges
rect locali 450 50 605 200
rect metal1 1100 750 1500 950
rect metal1 700 1000 1000 1300

rect mvndiff 4000 -500 5000 1500
rect poly 3800 400 5200 1000
name NG poly 5050 600 5150 800
contact mvndc 4400 -200 NS
contact mvndc 4400 1150 ND

# Substrate tap far enough away that the NMOS p-well stays an untapped island
rect mvpsd 6500 -500 6910 1500
contact mvpsc 6620 400 VSUB

rect dnwell 9000 -3000 17000 5000
frame nwell 8600 -3400 17400 5400 1400
frame mvnsd 9200 -2800 16800 4800 410
contact mvnsc 12000 -2680 DNR
contact mvnsc 14000 4510 DNR
frame mvpsd 10600 -1400 15400 3400 410
contact mvpsc 12900 -1280 PW
rect mvndiff 12000 500 13700 1500
rect poly 12600 300 13100 1700
name DG poly 12750 1550 12950 1650
contact mvndc 12250 900 DD
contact mvndc 13280 900 DS
gds write [file join $gdsdir $cell.gds]

# Paint p-taps on two substrate nets, one each side of the origin
proc two_substrates {} {
    rect mvpsd 3000 0 3410 1000
    contact mvpsc 3120 400 SUBA
    rect mvpsd -3410 0 -3000 1000
    contact mvpsc -3290 400 SUBB
}

# A low-voltage NMOS, whose tile types the facts do not know
set lvcell facts_lowvoltage
load $lvcell -silent
rect ndiff 0 0 1000 1000
rect poly 400 -200 600 1200
gds write [file join $gdsdir $lvcell.gds]

# An untapped NMOS p-well in a substrate of two tap nets
set twocell facts_twosubstrates
load $twocell -silent
rect mvndiff 0 0 1000 1000
rect poly 400 -200 600 1200
two_substrates
gds write [file join $gdsdir $twocell.gds]

# A deep n-well with its n-tap ring and nothing inside
set emptycell facts_emptywell
load $emptycell -silent
rect dnwell 0 0 8000 8000
frame nwell -400 -400 8400 8400 1400
frame mvnsd 200 200 7800 7800 410
contact mvnsc 4000 320 DNR
gds write [file join $gdsdir $emptycell.gds]

# MiM unit of 3 x 2 um with its top plate led out on metal4 to a label above it
proc mim_unit {x y net} {
    rect mimcap $x $y [expr {$x + 3000}] [expr {$y + 2000}]
    rect mimcc [expr {$x + 200}] [expr {$y + 200}] [expr {$x + 2800}] [expr {$y + 1800}]
    rect metal4 [expr {$x + 160}] [expr {$y + 160}] [expr {$x + 2840}] [expr {$y + 1840}]
    rect metal4 [expr {$x + 1000}] [expr {$y + 1840}] [expr {$x + 2000}] [expr {$y + 4000}]
    name $net metal4 [expr {$x + 1000}] [expr {$y + 3500}] [expr {$x + 2000}] [expr {$y + 4000}]
}

# Resistor body with contacted ends of 2.16 um, each led out on li1 to a label
proc resistor {axis x1 y1 x2 y2 first second} {
    rect xpolyres $x1 $y1 $x2 $y2
    if {$axis eq "y"} {
        set ends [list $x1 [expr {$y1 - 2160}] $x2 $y1 $x1 $y2 $x2 [expr {$y2 + 2160}]]
        set leads [list $x1 [expr {$y1 - 2500}] $x2 [expr {$y1 - 2160}] $x1 [expr {$y2 + 2160}] $x2 [expr {$y2 + 2500}]]
    } else {
        set ends [list [expr {$x1 - 2160}] $y1 $x1 $y2 $x2 $y1 [expr {$x2 + 2160}] $y2]
        set leads [list [expr {$x1 - 2500}] $y1 [expr {$x1 - 2160}] $y2 [expr {$x2 + 2160}] $y1 [expr {$x2 + 2500}] $y2]
    }
    foreach {ex1 ey1 ex2 ey2} $ends {lx1 ly1 lx2 ly2} $leads net [list $first $second] {
        rect xpc $ex1 $ey1 $ex2 $ey2
        rect locali $lx1 $ly1 $lx2 $ly2
        name $net locali $lx1 $ly1 $lx2 $ly2
    }
}

# Known passive cell: two MiM units of different top nets on one metal3 plate, flush with its left
# edge, a resistor along y with its ends named against alphabetical order, one along x wider than
# long, both over the substrate, and one along y in an n-well
set passivecell facts_passive
load $passivecell -silent
rect metal3 500 0 8000 4000
name CBOT metal3 7000 0 8000 300
mim_unit 500 1000 CTA
mim_unit 4500 1000 CTB
resistor y 10000 0 10350 2000 RB RA
resistor x 14000 500 15000 1910 XA XB
rect mvpsd 20000 0 20410 2000
contact mvpsc 20120 900 RSUB
rect nwell 23000 -3000 27500 5000
resistor y 24000 0 24350 2000 RC RD
rect mvnsd 26500 0 26910 2000
contact mvnsc 26620 900 RW
gds write [file join $gdsdir $passivecell.gds]

# A MiM unit whose metal3 plate stops one grid step short of its left edge
set clippedcell facts_mimclipped
load $clippedcell -silent
rect metal3 505 0 4000 4000
name CB metal3 3000 0 4000 300
mim_unit 500 1000 CT
gds write [file join $gdsdir $clippedcell.gds]

# An L-shaped MiM region
set shapecell facts_mimshape
load $shapecell -silent
rect metal3 0 0 6000 6000
rect mimcap 1000 1000 5000 3000
rect mimcap 1000 3000 3000 5000
gds write [file join $gdsdir $shapecell.gds]

# A unit of the second MiM layer over metal4
set secondcell facts_mim2
load $secondcell -silent
rect metal4 0 0 5000 5000
rect mimcap2 1000 1000 4000 4000
gds write [file join $gdsdir $secondcell.gds]

# A resistor body with its upper end missing
set opencell facts_resopen
load $opencell -silent
rect xpolyres 0 0 350 2000
rect xpc 0 -2160 350 0
gds write [file join $gdsdir $opencell.gds]

# A resistor whose upper end is one grid step narrower than its body
set narrowcell facts_resnarrow
load $narrowcell -silent
rect xpolyres 0 0 350 2000
rect xpc 0 -2160 350 0
rect xpc 0 2000 345 4160
gds write [file join $gdsdir $narrowcell.gds]

# A resistor body in a substrate of two tap nets
set subcell facts_restwosubstrates
load $subcell -silent
resistor y 0 0 350 2000 RB RA
two_substrates
gds write [file join $gdsdir $subcell.gds]

# PMOS or NMOS of 1 um by 0.5 um across x, with both diffusions contacted and named
proc mos {type x y gate source drain} {
    lassign [dict get {p {mvpdiff mvpdc} n {mvndiff mvndc}} $type] diffusion contact
    rect $diffusion $x $y [expr {$x + 1700}] [expr {$y + 1000}]
    rect poly [expr {$x + 600}] [expr {$y - 200}] [expr {$x + 1100}] [expr {$y + 1400}]
    name $gate poly [expr {$x + 750}] [expr {$y + 1250}] [expr {$x + 950}] [expr {$y + 1350}]
    contact $contact [expr {$x + 250}] [expr {$y + 400}] $source
    contact $contact [expr {$x + 1280}] [expr {$y + 400}] $drain
}

# N-well with an n-tap near its right edge
proc tapped_nwell {x1 y1 x2 y2 net} {
    rect nwell $x1 $y1 $x2 $y2
    rect mvnsd [expr {$x2 - 700}] [expr {$y1 + 600}] [expr {$x2 - 290}] [expr {$y1 + 1400}]
    contact mvnsc [expr {$x2 - 580}] [expr {$y1 + 900}] $net
}

proc ptap {x net} {
    rect mvpsd $x 0 [expr {$x + 410}] 1000
    contact mvpsc [expr {$x + 120}] 400 $net
}

# Two PMOS, each in its own n-well with an n-tap
proc two_wells {well first_source second_source} {
    tapped_nwell -600 -600 2700 1600 $well
    mos p 0 0 G1 $first_source D1
    tapped_nwell 4400 -600 7700 1600 $well
    mos p 5000 0 G2 $second_source D2
}

# Deep n-well with its n-tap ring on DNR and a p-tap ring inside on a given net
proc tapped_dnwell {pwell} {
    rect dnwell 9000 -3000 17000 5000
    frame nwell 8600 -3400 17400 5400 1400
    frame mvnsd 9200 -2800 16800 4800 410
    contact mvnsc 12000 -2680 DNR
    frame mvpsd 10600 -1400 15400 3400 410
    contact mvpsc 12900 -1280 $pwell
}

# Two n-wells whose n-taps are both named NW, with nothing joining the wells
set splitwellcell facts_splitwell
load $splitwellcell -silent
two_wells NW S1 S2
gds write [file join $gdsdir $splitwellcell.gds]

# The same two wells joined by a strip of n-well
set joinedwellcell facts_joinedwell
load $joinedwellcell -silent
two_wells NW S1 S2
rect nwell 2700 0 4400 1000
gds write [file join $gdsdir $joinedwellcell.gds]

# The second well moved up and right until the wells meet only at a corner
set cornerwellcell facts_cornerwell
load $cornerwellcell -silent
tapped_nwell -600 -600 2700 1600 NW
mos p 0 0 G1 S1 D1
tapped_nwell 2700 1600 6000 3800 NW
mos p 3300 2200 G2 S2 D2
gds write [file join $gdsdir $cornerwellcell.gds]

# Two PMOS in one n-well whose source diffusions are both named S and joined by nothing
set splitsourcecell facts_splitsource
load $splitsourcecell -silent
tapped_nwell -600 -600 7700 1600 NW
mos p 0 0 G1 S D1
mos p 4400 0 G2 S D2
gds write [file join $gdsdir $splitsourcecell.gds]

# Split wells on NB and split sources on NA, then the names swapped
set sourcesfirstcell facts_splitsources_na
load $sourcesfirstcell -silent
two_wells NB NA NA
gds write [file join $gdsdir $sourcesfirstcell.gds]
set wellsfirstcell facts_splitwells_na
load $wellsfirstcell -silent
two_wells NA NB NB
gds write [file join $gdsdir $wellsfirstcell.gds]

# An NMOS in the substrate between two p-taps named AVSS, with no metal between the taps
set substratetapscell facts_substratetaps
load $substratetapscell -silent
mos n 0 0 G S D
ptap 3000 AVSS
ptap -3410 AVSS
gds write [file join $gdsdir $substratetapscell.gds]

# An NMOS whose source is named AVSS like the p-tap beside it, with no metal between them
set sourcetapcell facts_sourcetap
load $sourcetapcell -silent
mos n 0 0 G AVSS D
ptap 3000 AVSS
gds write [file join $gdsdir $sourcetapcell.gds]

# A substrate p-tap and the p-well taps of a deep n-well, all named PW, with no metal between them
set tworegionscell facts_tworegions
load $tworegionscell -silent
ptap 6500 PW
tapped_dnwell PW
gds write [file join $gdsdir $tworegionscell.gds]

# A substrate p-tap right of the deep n-well joined on li1 to a p-well tap, all named PW, and a second
# substrate p-tap on PW that nothing joins, placed left of the deep n-well and then right of the first
set joinedregions [dict create]
foreach {side x} {left 3000 right 23000} {
    set regioncell facts_tworegions_joined_$side
    load $regioncell -silent
    tapped_dnwell PW
    contact mvpsc 15110 400 PW
    rect locali 15360 320 18540 650
    ptap 18500 PW
    ptap $x PW
    gds write [file join $gdsdir $regioncell.gds]
    dict set joinedregions $side $regioncell
}

# A PMOS whose source carries a second label X, so that one piece has two names
set twolabelcell facts_twolabels
load $twolabelcell -silent
tapped_nwell -600 -600 2700 1600 NW
mos p 0 0 G S D
name X locali 180 330 240 390
gds write [file join $gdsdir $twolabelcell.gds]

# Label with a font, which Magic saves as an flabel line
proc font_name {net layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# Metal strip of 3 x 0.3 um at the origin with a label near each end
proc named_strip {layer first second} {
    rect $layer 0 0 3000 300
    name $first $layer 100 65 270 235
    name $second $layer 2730 65 2900 235
}

# Labelled cells, each painted by a script and written to GDS
set labelcells [dict create]
proc labelled {name script} {
    global gdsdir labelcells
    set cell facts_labels_$name
    load $cell -silent
    uplevel #0 $script
    gds write [file join $gdsdir $cell.gds]
    dict set labelcells $name $cell
}

# One metal1 strip under MA and MB, and the strip cut by one grid step between them
labelled metal {named_strip metal1 MA MB}
labelled metalcut {
    rect metal1 0 0 1500 300
    rect metal1 1505 0 3000 300
    name MA metal1 100 65 270 235
    name MB metal1 2730 65 2900 235
}

# A metal1 strip under MA, MB and MC
labelled three {
    named_strip metal1 MA MB
    name MC metal1 1400 65 1570 235
}

# A metal2 strip under FA and under FB in a font
labelled font {
    rect metal2 0 0 3000 300
    name FA metal2 100 65 270 235
    font_name FB metal2 2730 65 2900 235
}

# LA on a li1 strip and LB on a metal1 strip that overlaps it, with an mcon joining them and without
proc li1_metal1 {} {
    rect locali 0 0 2000 340
    name LA locali 100 85 270 255
    rect metal1 1500 0 4000 340
    name LB metal1 3730 85 3900 255
}
labelled stack {
    li1_metal1
    rect viali 1585 85 1755 255
}
labelled nostack li1_metal1

# Two substrate p-taps on SUBA and SUBB with no metal between them
labelled substrate two_substrates

# A substrate p-tap on PA and the p-well taps of a deep n-well on PB
labelled tworegions {
    ptap 3000 PA
    tapped_dnwell PB
}

# A substrate p-tap on SUB apart from the p-well taps on PW, which reach a second substrate p-tap on li1
labelled regionjoin {
    tapped_dnwell PW
    contact mvpsc 15110 400 PW
    rect locali 15360 320 18540 650
    ptap 18500 PW
    ptap 3000 SUB
}

# A PMOS source labelled S on li1 and again in a font on metal1, which an mcon joins to the li1 below the diffusion
labelled samename {
    tapped_nwell -600 -600 2700 1600 NW
    mos p 0 0 G S D
    rect locali 170 -500 500 320
    rect viali 250 -420 420 -250
    rect metal1 170 -500 500 -170
    font_name S metal1 180 -490 240 -430
}

# Two names on the source and two on the drain of a PMOS, then the names swapped
labelled leastsource {
    tapped_nwell -600 -600 2700 1600 NW
    mos p 0 0 G NA NC
    name NB locali 180 330 240 390
    name ND locali 1210 330 1270 390
}
labelled leastdrain {
    tapped_nwell -600 -600 2700 1600 NW
    mos p 0 0 G NC NA
    name ND locali 180 330 240 390
    name NB locali 1210 330 1270 390
}

# A point label PE on the left edge of a metal1 strip, alone and with MB on the strip
proc edge_strip {} {
    rect metal1 0 0 3000 300
    name PE metal1 0 150 0 150
}
labelled edge edge_strip
labelled edgeoff edge_strip
labelled edgetwo {
    edge_strip
    name MB metal1 2730 65 2900 235
}

# A metal1 strip under MA and MB, whose MB text is made a comment
labelled comment {named_strip metal1 MA MB}

# Two metal1 strips that meet only at a corner, with a point label PC on the corner
labelled corner {
    rect metal1 0 0 1000 300
    rect metal1 1000 300 2000 600
    name PC metal1 1000 300 1000 300
}

# A label whose name holds a brace
labelled brace {
    rect metal1 0 0 3000 300
    name "C\{" metal1 100 65 270 235
}

# A cell that places another as a subcell
set parentcell facts_parent
load $parentcell -silent
box 0um 0um 0um 0um
getcell $lvcell
gds write [file join $gdsdir $parentcell.gds]

# Garbled, truncated and misnamed GDS files
set channel [open [file join $gdsdir facts_garbled.gds] w]
puts $channel "not a GDS stream"
close $channel
set channel [open [file join $gdsdir $cell.gds] rb]
set data [read $channel]
close $channel
set channel [open [file join $gdsdir facts_truncated.gds] wb]
puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
close $channel
file copy [file join $gdsdir $cell.gds] [file join $gdsdir facts_misnamed.gds]

# Replace the body of one record of a named text in a GDS file
# Magic writes a text's layer, text type and point before its string
proc edit_text {path text record body} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set kinds {13 layer 22 texttype 16 point}
    set offset 0
    set found [dict create]
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            break
        }
        if {[dict exists $kinds $type]} {
            dict set found [dict get $kinds $type] $offset
        }
        set string [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {$type == 25 && [string trimright $string "\0"] eq $text} {
            set start [expr {[dict get $found $record] + 4}]
            set data [string replace $data $start [expr {$start + [string length $body] - 1}] $body]
            set channel [open $path wb]
            puts -nonewline $channel $data
            close $channel
            return
        }
        incr offset $length
    }
    error "no text $text in $path"
}

# Magic never writes a label off its layer, so the point is moved here, in nm
proc move_text {path text x y} {
    edit_text $path $text point [binary format II $x $y]
}

proc relayer_text {path text layer texttype} {
    edit_text $path $text layer [binary format S $layer]
    edit_text $path $text texttype [binary format S $texttype]
}

# The edge label moved one grid step off the strip
move_text [file join $gdsdir [dict get $labelcells edgeoff].gds] PE -5 150

# The second label of a strip moved to the text layer 83/44, which Magic reads as a comment
relayer_text [file join $gdsdir [dict get $labelcells comment].gds] MB 83 44

# Run the facts script on the painted cells; returns the exit status and the output
proc run_facts {cells args} {
    global gdsdir factsdir
    return [run_script scripts/facts.tcl $cells [list FACTS_GDS=$gdsdir FACTS_OUT=$factsdir {*}$args]]
}

# Run a facts script in its own Magic, where a cell list of - leaves CELLS unset
proc run_script {script cells variables} {
    global magicrc
    if {$cells ne "-"} {
        lappend variables CELLS=$cells
    }
    set code [catch {exec env -u CELLS {*}$variables magic -dnull -noconsole -rcfile $magicrc \
        $script < /dev/null 2>@1} output options]
    set status 0
    if {$code} {
        set error [dict get $options -errorcode]
        set status [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    return [list $status [join [lsearch -all -inline [split $output "\n"] facts:*] "\n"]]
}

proc read_facts {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^(#|$)}]
}

proc records {lines kind} {
    return [lsearch -all -inline $lines "$kind *"]
}

# Fields of a record after its rectangle, as a dict
proc fields {record} {
    return [lrange $record 7 end]
}

# Count of each record kind in the order of the end record
proc counts {lines} {
    set counts {}
    foreach {key kind} {gates gate taps tap dnwells dnwell overs over mims mim resistors res} {
        lappend counts $key [llength [records $lines $kind]]
    }
    return $counts
}

# Check the one record of a kind at a rectangle, field by field and in order
proc check_record {lines kind rect expected} {
    set found [lsearch -all -inline $lines "$kind * rect $rect *"]
    set label "$kind at $rect"
    report "$label found once" [expr {[llength $found] == 1}] $found
    if {[llength $found] != 1} {
        return
    }
    set record [lindex $found 0]
    set actual [fields $record]
    foreach {key value} $expected {
        set index [lsearch -exact $actual $key]
        set got [expr {$index < 0 ? "missing" : [lindex $actual [expr {$index + 1}]]}]
        report "$label $key $value" [expr {$got eq $value}] "got $got"
    }
    report "$label fields in order" [expr {$actual eq $expected}] $record
}

puts "facts of the known cell"
lassign [run_facts $cell] status output
puts $output
set path [file join $factsdir $cell.facts]
report "known cell exits 0" [expr {$status == 0}] "status $status"
report "known cell writes its facts" [file isfile $path] $path
report "no part file left" [expr {![file exists $path.part]}] $path.part
set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
report "cell record first" [expr {[lindex $lines 0] eq "cell $cell"}] [lindex $lines 0]
set counts [counts $lines]
report "end record last with the counts" [expr {[lindex $lines end] eq "end $counts"}] \
    "[lindex $lines end] against $counts"
report "no MiM units and no resistors" [expr {[dict get $counts mims] == 0 && [dict get $counts resistors] == 0}] $counts
report "three gates" [expr {[dict get $counts gates] == 3}] $counts

# Gate by its rectangle: the expected fields in file order
set expected_gates {
    {600 0 1100 1000}
        {type p axis x w 1000 l 500 gate PG body PB region nwell left PL right PR}
    {4000 400 5000 1000}
        {type n axis y w 1000 l 600 gate NG body VSUB region substrate left NS right ND}
    {12600 500 13100 1500}
        {type n axis x w 1000 l 500 gate DG body PW region dnpwell left DD right DS}
}
set gate_ids [dict create]
foreach {rect expected} $expected_gates {
    set found [lsearch -all -inline $lines "gate * rect $rect *"]
    set label "gate at $rect"
    report "$label found once" [expr {[llength $found] == 1}] $found
    if {[llength $found] != 1} {
        continue
    }
    set record [lindex $found 0]
    dict set gate_ids $rect [lindex $record 1]
    set actual [fields $record]
    foreach {key value} $expected {
        set index [lsearch -exact $actual $key]
        set got [expr {$index < 0 ? "missing" : [lindex $actual [expr {$index + 1}]]}]
        report "$label $key $value" [expr {$got eq $value}] "got $got"
    }
    report "$label fields in order" [expr {[dict keys $actual] eq [dict keys $expected]}] $record
}

# Taps: every tile on its net and region, contacted and bare tiles, the drawn area in all
set tap_groups [list \
    {ntap nwell PB} [expr {410 * 800}] \
    {ptap substrate VSUB} [expr {410 * 2000}] \
    {ntap dnring DNR} [frame_area 9200 -2800 16800 4800 410] \
    {ptap dnpwell PW} [frame_area 10600 -1400 15400 3400 410]]
set sums [dict create]
foreach record [records $lines tap] {
    lassign $record - - - x1 y1 x2 y2
    set actual [fields $record]
    set key [list [dict get $actual kind] [dict get $actual region] [dict get $actual net]]
    if {![dict exists $sums $key area]} {
        dict set sums $key area 0
    }
    dict set sums $key area [expr {[dict get $sums $key area] + ($x2 - $x1) * ($y2 - $y1)}]
    dict set sums $key contact[dict get $actual contact] 1
}
report "taps in four groups" [expr {[lsort [dict keys $sums]] eq [lsort [dict keys $tap_groups]]}] [dict keys $sums]
foreach {key area} $tap_groups {
    set label "taps [join $key { }]"
    set got [expr {[dict exists $sums $key] ? [dict get $sums $key area] : 0}]
    report "$label cover $area nm2" [expr {$got == $area}] "got $got"
    report "$label with a contact" [dict exists $sums $key contact1] [dict get $sums $key]
    report "$label with bare tiles" [dict exists $sums $key contact0] [dict get $sums $key]
}

set dnwells [records $lines dnwell]
report "one deep n-well" [expr {[llength $dnwells] == 1}] $dnwells
report "deep n-well record" [expr {[lrange [lindex $dnwells 0] 2 end] eq "rect 9000 -3000 17000 5000 ring DNR pwell PW"}] \
    [lindex $dnwells 0]

# One over record for the one-step li1 overlap, none for the touching metal1
set overs [records $lines over]
set pmos [expr {[dict exists $gate_ids {600 0 1100 1000}] ? [dict get $gate_ids {600 0 1100 1000}] : "none"}]
report "one over record" [expr {[llength $overs] == 1}] $overs
report "over record of the li1 step" \
    [expr {[lrange [lindex $overs 0] 2 end] eq "layer li1 rect 450 50 605 200 gate $pmos"}] [lindex $overs 0]
report "no over record of metal1" [expr {[llength [lsearch -all $overs "* metal1 *"]] == 0}] $overs

puts "facts of the known passive cell"
lassign [run_facts $passivecell] status output
puts $output
set path [file join $factsdir $passivecell.facts]
report "passive cell exits 0" [expr {$status == 0}] "status $status"
report "passive cell writes its facts" [file isfile $path] $path
set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
report "passive cell record first" [expr {[lindex $lines 0] eq "cell $passivecell"}] [lindex $lines 0]
set counts [counts $lines]
report "passive end record last with the counts" [expr {[lindex $lines end] eq "end $counts"}] \
    "[lindex $lines end] against $counts"
report "two MiM units, three resistors, no gates, deep n-wells or overs" \
    [expr {[dict get $counts mims] == 2 && [dict get $counts resistors] == 3 && [dict get $counts gates] == 0
        && [dict get $counts dnwells] == 0 && [dict get $counts overs] == 0}] $counts
report "MiM IDs m1 and m2" [expr {[lsort [lmap record [records $lines mim] {lindex $record 1}]] eq {m1 m2}}] \
    [records $lines mim]
report "resistor IDs r1 to r3" [expr {[lsort [lmap record [records $lines res] {lindex $record 1}]] eq {r1 r2 r3}}] \
    [records $lines res]

# Units by their rectangle: 3 um along x, 2 um along y, the first flush with the plate's left edge
check_record $lines mim {500 1000 3500 3000} {top CTA bottom CBOT}
check_record $lines mim {4500 1000 7500 3000} {top CTB bottom CBOT}

# Bodies by their rectangle: the lower end first along y, the left end first along x
check_record $lines res {10000 0 10350 2000} {axis y w 350 l 2000 left RB right RA body RSUB}
check_record $lines res {14000 500 15000 1910} {axis x w 1410 l 1000 left XA right XB body RSUB}
check_record $lines res {24000 0 24350 2000} {axis y w 350 l 2000 left RC right RD body RW}

# Magic reads a mimcap only where CAPM lies over MET3, so capm beyond the plate is lost
lassign [run_facts $clippedcell] status output
set path [file join $factsdir $clippedcell.facts]
set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
report "MiM unit beyond its plate exits 0" [expr {$status == 0}] $output
check_record $lines mim {505 1000 3500 3000} {top CT bottom CB}

puts "facts of pieces joined by a layer or a region"
lassign [run_facts $joinedwellcell] status output
set path [file join $factsdir $joinedwellcell.facts]
set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
report "n-wells joined by a strip exit 0" [expr {$status == 0}] $output
check_record $lines gate {600 0 1100 1000} {type p axis x w 1000 l 500 gate G1 body NW region nwell left S1 right D1}
check_record $lines gate {5600 0 6100 1000} {type p axis x w 1000 l 500 gate G2 body NW region nwell left S2 right D2}

# Magic's extraction holds the substrate as one conductor, so p-taps that no metal joins are one net
lassign [run_facts $substratetapscell] status output
set path [file join $factsdir $substratetapscell.facts]
set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
report "substrate p-taps apart on one net exit 0" [expr {$status == 0}] $output
check_record $lines gate {600 0 1100 1000} {type n axis x w 1000 l 500 gate G body AVSS region substrate left S right D}
set taps [records $lines tap]
set sides [lsort -unique [lmap record $taps {expr {[lindex $record 3] < 0 ? "left" : "right"}}]]
set kinds [lsort -unique [lmap record $taps {dict remove [fields $record] contact}]]
report "p-taps on both sides of the NMOS" [expr {$sides eq {left right}}] $taps
report "every p-tap in the substrate on AVSS" [expr {$kinds eq {{kind ptap region substrate net AVSS}}}] $kinds

# A piece on the p-taps of two regions joins both regions
foreach side {left right} {
    set regioncell [dict get $joinedregions $side]
    lassign [run_facts $regioncell] status output
    set path [file join $factsdir $regioncell.facts]
    set lines [expr {[file isfile $path] ? [read_facts $path] : {}}]
    report "regions joined on li1, p-tap apart on the $side, exit 0" [expr {$status == 0}] $output
    check_record $lines dnwell {9000 -3000 17000 5000} {ring DNR pwell PW}
    set nets [lsort -unique [lmap record [records $lines tap] {
        list [dict get [fields $record] kind] [dict get [fields $record] net]
    }]]
    report "regions joined on li1, p-tap apart on the $side, p-taps on PW" [expr {$nets eq {{ntap DNR} {ptap PW}}}] $nets
}

puts "facts of labelled pieces"

# Run the facts of a cell that must pass; returns its records
proc accepted {name cell} {
    global factsdir
    lassign [run_facts $cell] status output
    set path [file join $factsdir $cell.facts]
    report "$name exits 0" [expr {$status == 0}] $output
    report "$name writes its facts" [file isfile $path] $path
    return [expr {[file isfile $path] ? [read_facts $path] : {}}]
}

set lines [accepted "same name on li1 and on metal1 in a font" [dict get $labelcells samename]]
check_record $lines gate {600 0 1100 1000} {type p axis x w 1000 l 500 gate G body NW region nwell left S right D}
accepted "metal1 strip cut by one grid step between MA and MB" [dict get $labelcells metalcut]
accepted "LA on li1 and LB on metal1 without an mcon" [dict get $labelcells nostack]
accepted "point label on the edge of a metal1 strip" [dict get $labelcells edge]
accepted "metal1 strip under MA and a comment MB" [dict get $labelcells comment]
set lines [accepted "substrate p-tap on PA and deep n-well p-well taps on PB" [dict get $labelcells tworegions]]
set nets [lsort -unique [lmap record [records $lines tap] {
    list [dict get [fields $record] region] [dict get [fields $record] net]
}]]
report "substrate p-tap on PA and p-well taps on PB keep their nets" \
    [expr {$nets eq {{dnpwell PB} {dnring DNR} {substrate PA}}}] $nets

puts "facts runs that must fail"
proc refused {name cells pattern args} {
    global factsdir
    set stale {}
    foreach cell $cells {
        set path [file join $factsdir $cell.facts]
        set channel [open $path w]
        puts $channel "stale"
        close $channel
        lappend stale $path
    }
    lassign [run_facts [join $cells] {*}$args] status output
    set left {}
    foreach path $stale {
        if {[file exists $path]} {
            lappend left $path
        }
    }
    report "$name exits non-zero" [expr {$status != 0 && $status != -1}] "status $status"
    report "$name leaves no facts" [expr {[llength $left] == 0}] $left
    report "$name says why" [string match $pattern $output] $output
}
refused "missing GDS" facts_missing "*no GDS file*"
refused "garbled GDS" facts_garbled "*does not begin with a GDS header*"
refused "truncated GDS" facts_truncated "*is truncated*"
refused "GDS without the cell" facts_misnamed "*holds no structure named facts_misnamed*"
refused "low-voltage tile types" $lvcell "*unknown tile type*"
refused "subcells" $parentcell "*holds subcells*"
refused "NMOS body between two substrate nets" $twocell "*no body net: its substrate joins the nets SUBA, SUBB*"
refused "deep n-well without a p-well" $emptycell "*p-well of deep n-well d1*has no p-tap and no p-well*"
refused "L-shaped MiM region" $shapecell "*MiM region within 1000 1000 5000 5000 is not a rectangle*"
refused "second MiM layer" $secondcell "*mimcap2 shape at 1000 1000 4000 4000*sky130_fd_pr__cap_mim_m3_2*"
refused "resistor with one end" $opencell "*resistor r1 at 0 0 350 2000 has xpolycontact on its lower side, not on exactly two opposite sides*"
refused "resistor end one step narrow" $narrowcell "*resistor r1 at 0 0 350 2000 has xpolycontact on 345 of the 350 nm of its upper end*"
refused "resistor body between two substrate nets" $subcell "*resistor r1 at 0 0 350 2000 has no body net: its substrate joins the nets SUBA, SUBB*"
refused "n-wells apart on one net" $splitwellcell \
    "*net NW is on 2 unjoined pieces of geometry, within -600 -600 2700 1600 and 4400 -600 7700 1600\n*"
refused "n-wells meeting at a corner on one net" $cornerwellcell \
    "*net NW is on 2 unjoined pieces of geometry, within -600 -600 2700 1600 and 2700 1600 6000 3800\n*"
refused "source diffusions apart on one net" $splitsourcecell \
    "*net S is on 2 unjoined pieces of geometry, within 0 0 600 1000 and 4400 0 5000 1000\n*"
refused "least net named, split sources on NA and wells on NB" $sourcesfirstcell \
    "*net NA is on 2 unjoined pieces of geometry, within 0 0 600 1000 and 5000 0 5600 1000\n*"
refused "least net named, split wells on NA and sources on NB" $wellsfirstcell \
    "*net NA is on 2 unjoined pieces of geometry, within -600 -600 2700 1600 and 4400 -600 7700 1600\n*"

# Magic reads a p-well 130 nm around each p-tap, and a p-tap's piece holds it
refused "NMOS source apart from the p-taps of its net" $sourcetapcell \
    "*net AVSS is on 2 unjoined pieces of geometry, within 0 0 600 1000 and 2870 -130 3540 1130\n*"
refused "p-taps of two regions on one net" $tworegionscell \
    "*net PW is on 2 unjoined pieces of geometry, within 6370 -130 7040 1130 and 10470 -1530 15530 3530\n*"

# One piece of geometry under two labels is a short between two named nets
refused "two labels on one piece" $twolabelcell "*facts_twolabels FAILED: *S*X*"
refused "MA and MB on one metal1 strip" [dict get $labelcells metal] \
    "*nets MA and MB are on one piece of geometry, within 0 0 3000 300\n*"
refused "MA, MB and MC on one metal1 strip" [dict get $labelcells three] \
    "*nets MA, MB and MC are on one piece of geometry, within 0 0 3000 300\n*"
refused "FA and FB in a font on one metal2 strip" [dict get $labelcells font] \
    "*nets FA and FB are on one piece of geometry, within 0 0 3000 300\n*"
refused "LA on li1 and LB on metal1 joined by an mcon" [dict get $labelcells stack] \
    "*nets LA and LB are on one piece of geometry, within 0 0 4000 340\n*"
refused "point label PE on the edge of a strip under MB" [dict get $labelcells edgetwo] \
    "*nets MB and PE are on one piece of geometry, within 0 0 3000 300\n*"

# Magic's extraction holds the substrate as one conductor, so two substrate p-taps on two names short them
refused "substrate p-taps on SUBA and SUBB" [dict get $labelcells substrate] \
    "*nets SUBA and SUBB are on one piece of geometry, within -3540 -130 3540 1130\n*"
refused "substrate p-tap on SUB and p-well taps on PW that reach the substrate" [dict get $labelcells regionjoin] \
    "*nets PW and SUB are on one piece of geometry, within 2870 -1530 19040 3530\n*"

# The least names are given, first on the source and then on the drain
refused "least names, NA and NB on the source" [dict get $labelcells leastsource] \
    "*nets NA and NB are on one piece of geometry, within 0 0 600 1000\n*"
refused "least names, NA and NB on the drain" [dict get $labelcells leastdrain] \
    "*nets NA and NB are on one piece of geometry, within 1100 0 1700 1000\n*"

# Labels that name no single piece, and a label that the facts can't write
refused "point label one grid step off its strip" [dict get $labelcells edgeoff] \
    "*label PE on metal1 at -5 150 -5 150 lies on no piece of geometry\n*"
refused "point label on the corner of two strips" [dict get $labelcells corner] \
    "*label PC on metal1 at 1000 300 1000 300 lies on 2 unjoined pieces of geometry\n*"
refused "label name with a brace" [dict get $labelcells brace] \
    "*is not a label with a one-word name: 'rlabel metal1 * C\\\{'\n*"

lassign [run_facts -] status output
report "no cells exits non-zero" [expr {$status != 0 && $status != -1}] "status $status"
report "no cells prints the usage" [string match "*usage: CELLS=*" $output] $output
set stale [file join $factsdir $cell.facts]
set channel [open $stale w]
puts $channel "stale"
close $channel
lassign [run_facts "$cell nokit/cell"] status output
report "garbled cell name exits non-zero" [expr {$status != 0 && $status != -1}] "status $status"
report "garbled cell name removes the stale facts of the others" [expr {![file exists $stale]}] $output
lassign [run_facts $cell FACTS_OUT=nokit] status output
report "output outside build refused" [expr {$status != 0 && $status != -1 && ![file exists nokit]}] $output

# One failing cell fails the run but keeps the facts of the others
file delete [file join $factsdir $cell.facts]
lassign [run_facts "$cell facts_missing"] status output
report "mixed run exits non-zero" [expr {$status != 0 && $status != -1}] "status $status"
report "mixed run keeps the good facts" [file isfile [file join $factsdir $cell.facts]] $output
report "mixed run writes no missing facts" [expr {![file exists [file join $factsdir facts_missing.facts]]}] $output

# A copy of the facts script without its passive part, with stale facts in the copy's own build folder
set copy [file join $out copy]
file mkdir [file join $copy scripts] [file join $copy build facts]
file copy scripts/facts.tcl scripts/facts [file join $copy scripts]
file delete [file join $copy scripts facts passive.tcl]
set stale [file join $copy build facts $cell.facts]
set channel [open $stale w]
puts $channel "stale"
close $channel
lassign [run_script [file join $copy scripts facts.tcl] $cell {}] status output
report "missing part exits non-zero" [expr {$status != 0 && $status != -1}] "status $status"
report "missing part names its file" [string match "*part scripts/facts/passive.tcl can't be loaded*" $output] $output
report "missing part describes no cell" [expr {![string match "*facts: $cell*" $output]}] $output
report "missing part removes the stale facts" [expr {![file exists $stale]}] $stale

exit [summary "facts tests: "]
