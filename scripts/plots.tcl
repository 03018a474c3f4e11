# datasheet curves from the output folder of a sign-off run
# usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER

source [file join [file dirname [info script]] measure hold.tcl]
source [file join [file dirname [info script]] measure boost.tcl]
source [file join [file dirname [info script]] measure model.tcl]

namespace eval plots {
    variable corners {tt slow_cold slow_hot fast_hot}
    variable colors {tt #000000 slow_cold #1f5fbf slow_hot #c8321e fast_hot #2a8c2a}
    variable drawings {hold_step hold_settling boost_tail switch_resistance noise_terms model_step model_spectrum}
    variable tables {}
    variable largest_png 60000
}

proc plots::figures {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [waveform::figures $text "plots: $path"]
}

proc plots::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "plots: $path has no $name"
    }
    return [dict get $figures $name]
}

# supply and temperature of a run, from the deck that signoff wrote
proc plots::conditions {run} {
    set path [file join $run run.sp]
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $deck -> temperature]
        || ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $deck -> supply]} {
        error "plots: $path sets no .temp or no vdd"
    }
    foreach value [list $temperature $supply] {
        if {![waveform::finite $value]} {
            error "plots: $path: '$value' is no finite number"
        }
    }
    return [dict create supply $supply temperature $temperature]
}

proc plots::label {corner run} {
    set conditions [plots::conditions $run]
    return [format "%s (%g V, %g C)" $corner [dict get $conditions supply] [dict get $conditions temperature]]
}

# run folders of a bench, one for each corner, in the order given
proc plots::runs {folder bench corners {suffix ""}} {
    set runs {}
    foreach corner $corners {
        set run [file join $folder spec $bench $corner$suffix]
        if {![file isdirectory $run]} {
            error "plots: no $bench run at $corner$suffix under $folder"
        }
        lappend runs $corner $run
    }
    return $runs
}

# corners at which a bench ran, known corners first
proc plots::corners_run {folder bench {suffix ""}} {
    variable corners
    set found {}
    foreach run [glob -nocomplain -type d [file join $folder spec $bench *$suffix]] {
        lappend found [string range [file tail $run] 0 end-[string length $suffix]]
    }
    if {![llength $found]} {
        error "plots: no $bench runs under $folder"
    }
    set ordered {}
    foreach corner [concat $corners [lsort $found]] {
        if {$corner in $found && $corner ni $ordered} {
            lappend ordered $corner
        }
    }
    return $ordered
}

proc plots::table {path} {
    variable tables
    if {![dict exists $tables $path]} {
        dict set tables $path [waveform::read $path]
    }
    return [dict get $tables $path]
}

# {vin ohm} points from the ron_0pXX_ohm figures, by vin
proc plots::switch_points {figures path} {
    set points {}
    dict for {name value} $figures {
        if {[regexp {^ron_(\d+)p(\d+)_ohm$} $name -> whole fraction]} {
            lappend points [list $whole.$fraction $value]
        }
    }
    if {![llength $points]} {
        error "plots: $path has no ron_0pXX_ohm figures"
    }
    return [lsort -real -index 0 $points]
}

# gnuplot datablock, where an empty row breaks the curve
proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    set count 0
    foreach row $rows {
        if {[llength $row]} {
            incr count
        }
        foreach value $row {
            if {![waveform::finite $value]} {
                error "plots: '$value' in the data of $name is no finite number"
            }
        }
        append text [join $row " "] \n
    }
    if {$count < 2} {
        error "plots: $count points for $name"
    }
    return "${text}EOD\n"
}

proc plots::color {corner} {
    variable colors
    if {[dict exists $colors $corner]} {
        return [dict get $colors $corner]
    }
    return #808080
}

proc plots::header {path title} {
    return "set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output '$path'
set title '$title'
set grid
"
}

# gnuplot warns and draws nothing for a curve without points, so a warning fails the plot
proc plots::draw {path script} {
    variable largest_png
    file delete $path
    if {[catch {exec gnuplot << $script 2>@1} output] || [string match -nocase *warning* $output]} {
        error "plots: gnuplot failed on [file tail $path]: [string trim $output]"
    }
    if {![file exists $path]} {
        error "plots: gnuplot wrote no $path"
    }
    if {[file size $path] > $largest_png} {
        error "plots: $path is [file size $path] bytes, over $largest_png"
    }
    return $path
}

# the two 0.6 V steps and their settled references, as the hold bench reads them
proc plots::hold_steps {run} {
    set supply [dict get [plots::conditions $run] supply]
    set table [plots::table [file join $run hold.txt]]
    set edges [hold::edges $table $supply]
    set count [expr {[llength $hold::roles] + $hold::transfer_holds}]
    if {[llength $edges] != $count} {
        error "plots: $run has [llength $edges] holds, expected $count"
    }
    foreach role $hold::roles edge [lrange $edges 0 [llength $hold::roles]-1] {
        set begin($role) $edge
    }
    set times [waveform::column $table time]
    set out [waveform::column $table v(vout)]
    set high [waveform::at $times $out [expr {$begin(settled_high) + $hold::settled_delay}]]
    set low [waveform::at $times $out [expr {$begin(settled_low) + $hold::settled_delay}]]
    return [list $times $out [list $begin(step_up) $high $begin(step_down) $low]]
}

# rows of time into hold in ns and value, from 20 ns before each edge to
# 500 ns after it, an empty row between holds
proc plots::around {times values edges} {
    set rows {}
    foreach edge $edges {
        foreach t $times v $values {
            set into [expr {$t - $edge}]
            if {$into >= -20e-9 && $into <= 500e-9} {
                lappend rows [list [format %.5g [expr {$into * 1e9}]] [format %.6g $v]]
            }
        }
        lappend rows {}
    }
    return $rows
}

proc plots::hold_step {folder out} {
    variable corners
    set blocks ""
    set curves {}
    foreach {corner run} [plots::runs $folder hold $corners] {
        lassign [plots::hold_steps $run] times values steps
        lassign $steps up - down -
        set rows [plots::around $times $values [list $up $down]]
        append blocks [plots::datablock $corner $rows]
        lappend curves "\$$corner using 1:2 with lines lw 1.2 lc rgb '[plots::color $corner]' title '[plots::label $corner $run]'"
    }
    set path [file join $out hold_step.png]
    plots::draw $path "[plots::header $path {0.6 V hold steps from 0.24 to 0.84 V and back}]$blocks
set xlabel 'time into hold (ns)'
set ylabel 'vout (V)'
set xrange \[-20:500\]
set yrange \[0:1.2\]
set key center right
plot [join $curves {, }]
"
}

# |vout - settled| of the worse step at each time, on a 0.5 ns grid
proc plots::hold_settling {folder out} {
    variable corners
    set blocks ""
    set curves {}
    foreach {corner run} [plots::runs $folder hold $corners] {
        lassign [plots::hold_steps $run] times values steps
        lassign $steps up high down low
        set rows {}
        for {set step 1} {$step <= 1000} {incr step} {
            set into [expr {$step * 0.5e-9}]
            set rising [expr {[waveform::at $times $values [expr {$up + $into}]] - $high}]
            set falling [expr {[waveform::at $times $values [expr {$down + $into}]] - $low}]
            set error [expr {max(1e-9, abs($rising), abs($falling))}]
            lappend rows [list [format %.4g [expr {$into * 1e9}]] [format %.4g [expr {$error * 1e3}]]]
        }
        append blocks [plots::datablock $corner $rows]
        lappend curves "\$$corner using 1:2 with lines lw 1.2 lc rgb '[plots::color $corner]' title '[plots::label $corner $run]'"
    }
    lappend curves "0.3 with lines dt 2 lw 1.2 lc rgb '#606060' title 'limit 0.3 mV at 400 ns'"
    set path [file join $out hold_settling.png]
    plots::draw $path "[plots::header $path {settling error of the 0.6 V steps, worse of rising and falling}]$blocks
set xlabel 'time into hold (ns)'
set ylabel '|vout - settled vout| (mV)'
set logscale y
set format y '%g'
set xrange \[0:500\]
set yrange \[0.001:1000\]
set arrow from 400, graph 0 to 400, graph 1 nohead dt 3 lc rgb '#606060'
set key top right
plot [join $curves {, }]
"
}

# amplifier supply current around the last kick, the full-scale step down
proc plots::boost_tail {folder out} {
    variable corners
    set blocks ""
    set curves {}
    foreach {corner run} [plots::runs $folder boost $corners _sample_1] {
        set path [file join $run boost_kick.txt]
        set table [boost::read_table $path]
        if {[dict get $table names] ne {time kick output supplycurrent}} {
            error "plots: $path does not hold time, kick, output and supplycurrent"
        }
        set rows [dict get $table rows]
        set edge [lindex [boost::kick_edges $rows rising] end]
        set times [lmap row $rows {lindex $row 0}]
        set currents [lmap row $rows {lindex $row 3}]

        # quiescent level as release_pct reads it, 120 to 20 ns before the kick
        set quiescent [waveform::mean $times $currents [expr {$edge - 120e-9}] [expr {$edge - 20e-9}]]
        set points {}
        foreach t $times current $currents {
            if {$t >= $edge + 1e-9} {
                lappend points [list [format %.5g [expr {($t - $edge) * 1e9}]] [format %.5g [expr {$current * 1e6}]]]
            }
        }
        append blocks [plots::datablock $corner $points]
        set color [plots::color $corner]
        lappend curves "\$$corner using 1:2 with lines lw 1.2 lc rgb '$color' title '[plots::label $corner $run]'"
        lappend curves "[format %.5g [expr {$quiescent * 1e6}]] with lines dt 2 lc rgb '$color' notitle"
    }
    lappend curves "keyentry with lines dt 2 lc rgb '#606060' title 'quiescent, before the kick'"
    set path [file join $out boost_tail.png]
    plots::draw $path "[plots::header $path {boosted tail through the full-scale kick}]$blocks
set xlabel 'time from the rising phi2 edge (ns)'
set ylabel 'amplifier supply current (uA)'
set logscale x
set format x '%g'
set xrange \[1:3000\]
set yrange \[0:*\]
set key top left title 'Monte Carlo sample 1 of each corner'
plot [join $curves {, }]
"
}

# every corner must print the same levels, so that a lost line shows
proc plots::switch_resistance {folder out} {
    set blocks ""
    set curves {}
    set levels ""
    foreach corner [plots::corners_run $folder switch] {
        set run [file join $folder spec switch $corner]
        set log [file join $run run.log]
        set points [plots::switch_points [plots::figures $log] $log]
        set these [lmap point $points {lindex $point 0}]
        if {$levels eq ""} {
            set levels $these
        } elseif {$these ne $levels} {
            error "plots: $log has ron at $these V, another corner at $levels V"
        }
        append blocks [plots::datablock $corner $points]
        lappend curves "\$$corner using 1:2 with linespoints pt 7 ps 0.6 lw 1.2 lc rgb '[plots::color $corner]' title '[plots::label $corner $run]'"
    }
    lappend curves "400 with lines dt 2 lw 1.2 lc rgb '#606060' title 'stretch limit 400 Ohm'"
    set path [file join $out switch_resistance.png]
    plots::draw $path "[plots::header $path {input switch resistance in track}]$blocks
set xlabel 'vin (V)'
set ylabel 'on-resistance (Ohm)'
set xrange \[0.2:0.88\]
set yrange \[0:450\]
set key bottom right
plot [join $curves {, }]
"
}

proc plots::noise_terms {folder out} {
    variable corners
    set terms {
        track_uvrms "track\\namplifier"
        track_rest_uvrms "track\\nswitches\\nand source"
        hold_uvrms "hold\\nall"
        hold_amplifier_uvrms "hold\\namplifier"
        holdcap_uvrms "hold\\ncapacitor\\nkT/C"
        reference_uvrms "reference\\ncapacitor\\nkT/C"
        held_uvrms "held\\ntotal"
    }
    set labels {}
    set position 0
    foreach {name label} $terms {
        lappend labels "\"$label\" $position"
        incr position
    }
    set runs [plots::runs $folder noise $corners _temp_85]
    set rows {}
    foreach {name label} $terms {
        set row {}
        foreach {corner run} $runs {
            set log [file join $run post.log]
            lappend row [plots::figure [plots::figures $log] $name $log]
        }
        lappend rows $row
    }
    set curves {}
    set column 1
    foreach {corner run} $runs {
        lappend curves "\$terms using $column lc rgb '[plots::color $corner]' title '[plots::label $corner $run]'"
        incr column
    }
    lappend curves "150 with lines dt 2 lw 1.2 lc rgb '#606060' title 'held limit 150 uV'"
    set path [file join $out noise_terms.png]
    plots::draw $path "[plots::header $path {held-output noise terms at 85 C}][plots::datablock terms $rows]
set ylabel 'noise (uV rms)'
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xrange \[-0.6:[expr {$position - 0.4}]\]
set yrange \[0:225\]
set xtics ([join $labels {, }]) scale 0
set bmargin 5
set grid noxtics ytics
set key top left opaque
plot [join $curves {, }]
"
}

# the 0.6 V steps of the model bench at tt: transistors and model
proc plots::model_step {folder out} {
    set run [file join $folder spec model tt]
    set header [file join $run header.spice]
    if {![file readable $header]} {
        error "plots: cannot read $header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> supply] || ![waveform::finite $supply]} {
        error "plots: $header sets no vdd"
    }
    set table [plots::table [file join $run steps steps.txt]]
    set times [waveform::column $table time]
    set out_transistor [waveform::column $table v(vout)]
    set edges [waveform::crossings $times [waveform::column $table v(clk_s)] [expr {$supply / 2.0}] fall]
    if {[llength $edges] != 3} {
        error "plots: $run/steps has [llength $edges] holds, expected 3"
    }
    set model_times {}
    set model_out {}
    foreach row [model::read_numbers [file join $run model_wave.txt] 4] {
        lappend model_times [expr {[lindex $row 0] * 1e-9}]
        lappend model_out [lindex $row 2]
    }
    set transistor_rows [plots::around $times $out_transistor [lrange $edges 1 2]]
    set model_rows [plots::around $model_times $model_out {2.9e-6 3.9e-6}]
    set path [file join $out model_step.png]
    plots::draw $path "[plots::header $path {0.6 V steps at tt, real-number model and extracted transistors}][plots::datablock transistors $transistor_rows][plots::datablock model $model_rows]
set xlabel 'time into hold (ns)'
set ylabel 'vout (V)'
set xrange \[-20:500\]
set yrange \[0:1.2\]
set key center right
plot \$transistors using 1:2 with lines lw 1.5 lc rgb '#000000' title 'transistors, extracted core', \$model using 1:2 with lines lw 1.2 dt 2 lc rgb '#c8321e' title 'model'
"
}

# the model's held samples of the 490 kHz sine at tt, relative to the carrier
proc plots::model_spectrum {folder out} {
    set powers {}
    foreach row [model::read_numbers [file join $folder spec model tt model_spectrum.txt] 2] {
        lappend powers [lindex $row 1]
    }
    set count [expr {2 * [llength $powers]}]
    set peak [tcl::mathfunc::max {*}$powers]
    set rows {}
    set bin 1
    foreach power $powers {
        set level [expr {$power > 0 ? 10.0 * log10($power / $peak) : -200.0}]
        lappend rows [list [format %.5g [expr {$bin * 1000.0 / $count}]] [format %.4g [expr {max($level, -140.0)}]]]
        incr bin
    }
    set path [file join $out model_spectrum.png]
    plots::draw $path "[plots::header $path {held samples of a 490 kHz full-scale sine at tt, real-number model, 4096 points}][plots::datablock spectrum $rows]
set xlabel 'frequency (kHz), sampled at 1 MHz'
set ylabel 'power relative to the carrier (dB)'
set xrange \[0:500\]
set yrange \[-140:5\]
set key top right
plot \$spectrum using 1:(-140):(0):(\$2+140) with vectors nohead lc rgb '#1f5fbf' title 'model', -66 with lines dt 2 lw 1.2 lc rgb '#606060' title 'stretch limit, 66 dB spur-free'
"
}

proc plots::main {arguments} {
    variable drawings
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $arguments folder out
    if {![file isdirectory [file join $folder spec]]} {
        puts stderr "plots: $folder holds no spec folder of a sign-off run"
        exit 1
    }
    file mkdir $out
    set failed 0
    foreach drawing $drawings {
        if {[catch {plots::$drawing $folder $out} message]} {
            puts stderr "$drawing: $message"
            incr failed
        } else {
            puts "plots: $message"
        }
    }
    if {$failed} {
        puts stderr "plots: $failed of [llength $drawings] plots failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
