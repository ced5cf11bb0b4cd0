# Deep n-well box in Magic: DRC count and extracted ports
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require arrolay

set out [file join $root build test-well]
file delete -force $out
file mkdir $out
set arrolay::outdir $out
set cell [arrolay::dnwell -box {0 0 6 4} -ringnet DVDD -wellnet DVSS]
load $cell

# Full DRC of the cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
puts "well box: drc $errors"

# Show that DRC runs: a metal1 square under the least width
load well_box_probe -silent
box 0 0 0.1um 0.1um
paint metal1
drc check
drc catchup
puts "well box: probe drc [drc listall count total]"
load $cell

# Extract into the run folder and report the ports
cd $out
extract all
ext2spice lvs
ext2spice
puts "well box: spice [file join $out $cell.spice]"
quit -noprompt
