source [file join $root scripts plots.tcl]

set cases [file join $root tests cases]

# figures among simulator output
set figures [plots::figures [file join $cases plots_switch_log.txt]]
check "figures: names" {lsort [dict keys $figures]} {ron_0p24_ohm ron_0p54_ohm ron_0p84_ohm ron_max_ohm}
check "figures: value" {dict get $figures ron_0p54_ohm} 180.5 1e-9
check "switch: points by vin" {plots::switch_points $figures switch} {{0.24 150} {0.54 180.5} {0.84 217.25}}
check_error "switch: no ron figures" {plots::switch_points {ron_max_ohm 217.25} switch} "*no ron_0pXX_ohm*"
check_error "figures: nan" {plots::figures [file join $cases plots_switch_garbled.txt]} "*line 2: 'nan' is no finite number*"
check_error "figures: missing file" {plots::figures [file join $cases no_such_file.txt]} "*cannot read*"
check_error "figure: missing name" {plots::figure $figures held_uvrms post.log} "*post.log has no held_uvrms*"

# supply and temperature from the deck
set run [file join $root build tests plots_run spec switch slow_cold]
file delete -force [file join $root build tests plots_run]
file mkdir $run
file copy [file join $cases plots_deck.sp] [file join $run run.sp]
file copy [file join $cases plots_switch_log.txt] [file join $run run.log]
check "conditions: label" {plots::label slow_cold $run} "slow_cold (1.08 V, -40 C)"
check_error "conditions: no deck" {plots::conditions [file join $root build tests]} "*cannot read*run.sp*"

# data handed to gnuplot
check "datablock: two lines" {plots::datablock step {{0 1} {} {1 2}}} "\$step << EOD\n0 1\n\n1 2\nEOD\n"
check_error "datablock: nan" {plots::datablock step {{0 1} {1 NaN}}} "*'NaN'*no finite number*"
check_error "datablock: one point" {plots::datablock step {{0 1} {}}} "*1 points*"

# a run folder with the switch bench at one corner and no other bench
set folder [file join $root build tests plots_run]
set out [file join $root build tests plots]
file delete -force $out
check "runs: corners found" {plots::corners_run $folder switch} slow_cold
check_error "runs: bench missing" {plots::corners_run $folder noise} "*no noise runs*"
check_error "runs: corner missing" {plots::runs $folder switch {slow_cold slow_hot}} "*no switch run at slow_hot*"
check_error "hold: no run" {plots::hold_step $folder $out} "*no hold run at tt*"
check "switch: drawn" {
    file mkdir $out
    plots::switch_resistance $folder $out
    expr {[file size [file join $out switch_resistance.png]] > 1000}
} 1

# a corner that prints fewer levels than another
set other [file join $folder spec switch slow_hot]
file mkdir $other
file copy [file join $cases plots_deck.sp] [file join $other run.sp]
set channel [open [file join $other run.log] w]
puts $channel "ron_0p24_ohm = 160\nron_0p84_ohm = 220"
close $channel
check_error "switch: a level lost" {plots::switch_resistance $folder $out} "*another corner*"
