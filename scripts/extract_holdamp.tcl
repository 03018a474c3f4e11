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

# Magic lists the coupling capacitors in another order and with their nets
# swapped on every run, and now and then sums one in another order, so that
# its last printed digit (0.01 aF) moves. The same layout then gave every
# build another matrix order and other rounding in the benches. The
# capacitors are written here in one order: zeros dropped, each pair of nets
# merged, rounded to 0.1 aF and sorted by its two nets.
proc femto {value} {
    set scale {a 1e-3 f 1 p 1e3 n 1e6}
    if {[regexp {^([0-9.eE+-]+)([afpn]?)$} $value -> number unit] == 0} {
        error "extract: unread capacitance $value"
    }
    if {$unit eq ""} { return [expr {$number * 1e15}] }
    return [expr {$number * [dict get $scale $unit]}]
}
set handle [open $cell.spice]
set lines [split [read $handle] \n]
close $handle
set others {}
set pairs [dict create]
foreach line $lines {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
        set key [lsort [list $a $b]]
        set sum [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        dict set pairs $key [expr {$sum + [femto $value]}]
    } else {
        lappend others $line
    }
}
set capacitors {}
set index 0
foreach key [lsort [dict keys $pairs]] {
    set value [format %.4f [dict get $pairs $key]]
    if {$value == 0} { continue }
    lappend capacitors "C$index [lindex $key 0] [lindex $key 1] [string trimright [string trimright $value 0] .]f"
    incr index
}
set end [lsearch -exact $others .ends]
if {$end < 0} { error "extract: no .ends in $cell.spice" }
set handle [open $cell.spice w]
puts $handle [join [concat [lrange $others 0 [expr {$end - 1}]] $capacitors [lrange $others $end end]] \n]
close $handle
puts "capacitors $index, in one order"
puts "extracted [llength [regexp -all -inline -line {^X.* sg13_lv_[np]mos } [exec cat $cell.spice]]] devices"
quit -noprompt
