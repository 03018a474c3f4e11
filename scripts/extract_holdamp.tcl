# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/extract_holdamp.tcl

set cell bleska_holdamp
set folder build/layout

crashbackups stop
drc off
cd $folder
gds read $cell.gds
load $cell
select top cell
expand

# fingers in parallel become one device with m, so each runs one model
# evaluation in the benches, as in the schematic
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -d -o $cell.spice
puts "extracted [llength [regexp -all -inline -line {^X.* sg13_lv_[np]mos } [exec cat $cell.spice]]] devices"
quit -noprompt
