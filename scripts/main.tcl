# the whole circuit at typical: held values and a plot of the hold waveform
# usage: tclsh scripts/main.tcl

set argv {hold tt}
set show_progress 1
source [file join [file dirname [info script]] simulate.tcl]
source [file join $root scripts measure hold.tcl]

set table [waveform::read [file join $folder hold.txt]]
set figures [hold::figures $table $supply]
puts "held values, schematic at tt (1.2 V, 27 C):"
foreach {name label} {
    settle_up_mv "0.24 to 0.84 V step, 400 ns into hold, against settled (mV)"
    settle_down_mv "0.84 to 0.24 V step, 400 ns into hold, against settled (mV)"
    held_low_mv "settled held value against 0.24 V input (mV)"
    held_middle_mv "settled held value against 0.54 V input (mV)"
    held_high_mv "settled held value against 0.84 V input (mV)"
} {
    puts [format "  %-62s %8.3f" $label [dict get $figures $name]]
}

# plot of the output over the step holds
set plot [file join $root build sim hold_waveform.png]
set script [open [file join $folder plot.gp] w]
puts $script "set terminal pngcairo size 800,450 font ',10' noenhanced
set output '$plot'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set key bottom right
set grid
plot '[file join $folder hold.txt]' using (\$1*1e6):3 with lines title 'vout', \\
     '' using (\$1*1e6):4 with lines title 'vin (source)', \\
     '' using (\$1*1e6):(\$2*0.1) with lines title 'clk_s x 0.1'"
close $script
exec gnuplot [file join $folder plot.gp]
puts "plot: $plot"

# cost of the whole circuit in ngspice
set simulated [lindex [waveform::column $table time] end]
puts [format "ngspice: %.1f s for %.1f us, %.1f s per simulated us" $seconds [expr {$simulated * 1e6}] [expr {$seconds / ($simulated * 1e6)}]]
