# runs one bench deck at one corner in build/sim/BENCH_CORNER with ngspice
# usage: tclsh scripts/simulate.tcl BENCH|DECK.sp CORNER ?extracted?; leaves folder and supply set

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# process, supply, temperature, passives
set corners {
    tt        {tt 1.20 27  typ typ tt}
    slow_cold {ss 1.08 -40 wcs wcs ss}
    slow_hot  {ss 1.08 85  wcs wcs ss}
    fast_hot  {ff 1.32 85  bcs bcs ff}
}

# corner crossings, run outside the sign-off
dict set corners ss_high_cold  {ss 1.32 -40 wcs wcs ss}
dict set corners ff_low_hot    {ff 1.08 85  bcs bcs ff}
dict set corners slow_cold_bcs {ss 1.08 -40 bcs bcs ss}
dict set corners slow_hot_bcs  {ss 1.08 85  bcs bcs ss}
dict set corners fast_hot_wcs  {ff 1.32 85  wcs wcs ff}
dict set corners sf_low_cold   {sf 1.08 -40 typ typ tt}
dict set corners sf_high_hot   {sf 1.32 85  typ typ tt}
dict set corners fs_low_cold   {fs 1.08 -40 typ typ tt}
dict set corners fs_high_hot   {fs 1.32 85  typ typ tt}

set cells {bleska_switch bleska_holdcap bleska_clockgen bleska_bias bleska_holdamp}

lassign $argv bench corner view
if {$view ni {"" extracted}} {
    error "simulate: unknown view '$view' (have extracted)"
}
if {![dict exists $corners $corner]} {
    error "simulate: unknown corner '$corner' (have [dict keys $corners])"
}
lassign [dict get $corners $corner] process supply temperature resistors capacitors diodes
# a bench by name, or any deck by its path
if {[file extension $bench] eq ".sp"} {
    set deck_path [file normalize $bench]
    set bench [file rootname [file tail $bench]]
} else {
    set deck_path [file join $root benches $bench.sp]
}
if {![file readable $deck_path]} {
    error "simulate: no bench deck $deck_path"
}

set folder [file join $root build sim ${bench}_$corner[expr {$view eq "" ? "" : "_$view"}]]
file delete -force $folder
file mkdir $folder

deck::spiceinit $folder [expr {[info exists show_progress] && $show_progress}]

set lines [split [deck::expand $deck_path $root] \n]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] \n]

set deck [open [file join $folder run.sp] w]
puts $deck "$title at $corner"
puts $deck ".lib [file join $pdk models cornerMOSlv.lib] mos_$process"
puts $deck ".lib [file join $pdk models cornerRES.lib] res_$resistors"
puts $deck ".lib [file join $pdk models cornerCAP.lib] cap_$capacitors"
puts $deck ".lib [file join $pdk models cornerDIO.lib] dio_$diodes"
puts $deck ".option method=gear reltol=1e-4"
puts $deck ".temp $temperature"
puts $deck ".param vdd=$supply"
foreach cell $cells {
    set netlist [file join $root spice $cell.spice]
    if {$view eq "extracted" && $cell eq "bleska_holdamp"} {
        set netlist [file join $root build layout $cell.spice]
        if {![file readable $netlist]} {
            error "simulate: no $netlist (make layout)"
        }
    }
    puts $deck ".include $netlist"
}
puts $deck $body
puts $deck ".end"
close $deck

set started [clock milliseconds]
# the stop time of the deck's tran, for the progress that make sim prints
set stop_time 0
if {[info exists show_progress] && $show_progress && [regexp -line {^\s*tran\s+\S+\s+(\S+)} $body -> stop]} {
    set stop_time [string map {u e-6 n e-9} $stop]
}
deck::run $folder "$bench at $corner" $stop_time
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "$bench at $corner: ngspice took $seconds s, results in $folder"
