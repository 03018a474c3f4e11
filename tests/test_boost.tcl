source [file join $root scripts measure boost.tcl]

# sweep with i_l + i_r = i0 + a|i_l - i_r| exactly, gain given per direction,
# and the tail clipped as a runaway loop clips it
proc synthetic_sweep {idle gain_positive gain_negative {clip 200e-6}} {
    set points {}
    for {set step -40} {$step <= 40} {incr step} {
        set input [expr {$step * 0.002}]
        set split [expr {tanh($input / 0.03)}]
        set gain [expr {$split > 0 ? $gain_positive : $gain_negative}]
        set total $clip
        if {$gain * abs($split) < 1 - $idle / $clip} {
            set total [expr {$idle / (1.0 - $gain * abs($split))}]
        }
        lappend points [list $input [expr {$total * (1 + $split) / 2}] [expr {$total * (1 - $split) / 2}]]
    }
    return $points
}

# tables made here go to a scratch folder, never into the sources
proc write_file {name text} {
    set folder [file join $::root build tests]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc sweep_gain {points} {
    set idle [boost::idle_current $points]
    return [boost::loop_gain [boost::gains $points $idle]]
}

proc sweep_figure {points name} {
    set idle [boost::idle_current $points]
    return [dict get [boost::gains $points $idle] $name]
}

# points from {input difference gain}, so that each point reads exactly its gain
proc crafted_sweep {idle rows} {
    set points {}
    foreach row $rows {
        lassign $row input difference gain
        set total [expr {$idle + $gain * abs($difference)}]
        lappend points [list $input [expr {($total + $difference) / 2}] [expr {($total - $difference) / 2}]]
    }
    return $points
}

# a rectifier dead zone near balance, full switch at both ends
set dead_zone {
    {-0.30 -40e-6 0.82} {-0.20 -20e-6 0.80} {-0.10 -2e-6 0.30} {-0.05 -0.5e-6 0.10}
    {0.00 0.0 0.0}
    {0.05 0.5e-6 5.0} {0.10 2e-6 0.45} {0.20 20e-6 0.84} {0.30 44e-6 0.86}
}
set idle 8e-6
set points [crafted_sweep $idle $dead_zone]
check boost_idle {boost::idle_current [synthetic_sweep $idle 0.85 0.85]} 8e-6 1e-12
check boost_gain_known {sweep_gain [synthetic_sweep $idle 0.85 0.85]} 0.85 0.005
check boost_gain_worst_first {sweep_gain [synthetic_sweep $idle 0.9 0.6]} 0.6 0.005
check boost_gain_worst_second {sweep_gain [synthetic_sweep $idle 0.6 0.9]} 0.6 0.005
check boost_gain_runaway {sweep_gain [synthetic_sweep $idle 1.05 0.85]} 1.05 0.005
check boost_gain_runaway_other {sweep_gain [synthetic_sweep $idle 0.85 1.05]} 1.05 0.005
check boost_gain_positive {dict get [boost::gains [synthetic_sweep $idle 0.9 0.6] $idle] positive} 0.9 0.005
check boost_gain_negative {dict get [boost::gains [synthetic_sweep $idle 0.9 0.6] $idle] negative} 0.6 0.005
check boost_dead_zone_gain {sweep_gain $points} 0.82 1e-9
check boost_dead_zone_positive {sweep_figure $points positive} 0.86 1e-9
check boost_dead_zone_negative {sweep_figure $points negative} 0.82 1e-9
check boost_dead_zone_small {sweep_figure $points small_min} 0.30 1e-9
check boost_dead_zone_highest {sweep_figure $points highest} 0.86 1e-9
check boost_dead_zone_reversed {sweep_gain [lreverse $points]} 0.82 1e-9
set mirrored [crafted_sweep $idle [lmap row $dead_zone {
    lassign $row input difference gain
    list [expr {-$input}] [expr {-$difference}] $gain
}]]
check boost_mirrored_gain {sweep_gain $mirrored} 0.82 1e-9
check boost_mirrored_positive {sweep_figure $mirrored positive} 0.82 1e-9
check boost_mirrored_negative {sweep_figure $mirrored negative} 0.86 1e-9

# a runaway between balance and full switch must show although both ends read below 1
set bulge [lreplace $dead_zone 7 7 {0.20 20e-6 1.2}]
check boost_runaway_inside {sweep_gain [crafted_sweep $idle $bulge]} 1.2 1e-9
check boost_runaway_inside_reversed {sweep_gain [lreverse [crafted_sweep $idle $bulge]]} 1.2 1e-9
set tip [lreplace $dead_zone 0 0 {-0.30 -40e-6 1.05}]
check boost_runaway_switched {sweep_gain [crafted_sweep $idle $tip]} 1.05 1e-9

check_error boost_one_direction {boost::gains [lrange [synthetic_sweep $idle 0.85 0.85] 40 end] $idle} "*both directions*"
check_error boost_no_balance {boost::idle_current [lrange [synthetic_sweep $idle 0.85 0.85] 45 end]} "*never balances*"
check_error boost_not_switched {sweep_gain [lrange $points 1 end]} "*negative*not fully switched*"
check_error boost_not_switched_other {sweep_gain [lrange $points 0 end-2]} "*positive*not fully switched*"
check_error boost_no_idle {boost::gains $points 0} "*not positive*"

# tables as ngspice writes them
set source_text " v-sweep source\n"
set sink_text " v-sweep sink\n"
foreach point [synthetic_sweep $idle 0.85 0.85] {
    lassign $point input current_r current_l
    append source_text " $input $current_r\n"
    append sink_text " $input $current_l\n"
}
set source [boost::read_table [write_file boost_source.txt $source_text]]
set sink [boost::read_table [write_file boost_sink.txt $sink_text]]
check boost_table_names {dict get $source names} {v-sweep source}
check boost_table_gain {sweep_gain [boost::sweep $source $sink]} 0.85 0.005
check_error boost_missing {boost::read_table [file join $root build tests boost_none.txt]} "*cannot read*"
check_error boost_empty {boost::read_table [write_file boost_empty.txt ""]} "*no data*"
check_error boost_header_only {boost::read_table [write_file boost_header.txt " v-sweep source\n"]} "*no data*"
check_error boost_garbled {boost::read_table [write_file boost_garbled.txt " v-sweep source\n 0.1 2e-6\n 0.2 x7\n"]} "*no number*"
check_error boost_short_line {boost::read_table [write_file boost_short.txt " v-sweep source\n 0.1 2e-6\n 0.2\n"]} "*fields*"

# kick record: time, kick, output current, supply current
proc kick_record {sign} {
    set rows {}
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 1e-9}]
        set kick [expr {$time < 1e-6 ? 0.0 : 0.6}]
        set output 0.0
        set supply 20e-6
        if {$time >= 1e-6 && $time < 1.1e-6} {
            set output [expr {$sign * 40e-6}]
            set supply 60e-6
        }
        if {$time >= 4.0e-6} {
            set supply 21e-6
        }
        lappend rows [list $time $kick $output $supply]
    }
    return $rows
}
check boost_peak_sink {lindex [boost::peak_ratios [kick_record -1] 8e-6] 0} 10.0 1e-9
check boost_peak_source {lindex [boost::peak_ratios [kick_record 1] 8e-6] 0} 10.0 1e-9
check boost_peak_sign {lindex [boost::peak_ratios [kick_record -1] 8e-6] 1} -1
# a 50 ps spike of 100 uA at the kick, as a phase edge charges the output node
proc spike_record {} {
    set rows {}
    foreach row [kick_record 1] {
        lassign $row time kick output supply
        if {$time == 1e-6} {
            lappend rows [list [expr {$time - 50e-12}] 0.0 0.0 $supply] [list $time $kick 100e-6 $supply] \
                [list [expr {$time + 50e-12}] $kick 40e-6 $supply]
            continue
        }
        lappend rows $row
    }
    return $rows
}
check boost_peak_spike {lindex [boost::peak_ratios [spike_record] 8e-6] 0} 10.0 1e-6
check boost_window_flat {lindex [boost::window_mean {0 1e-9 2e-9 3e-9 4e-9} {1 1 1 1 1} 2e-9] end} 1.0 1e-12
check boost_window_ramp {lindex [boost::window_mean {0 1e-9 2e-9 3e-9 4e-9} {0 1 2 3 4} 2e-9] end} 3.0 1e-9
check boost_release {boost::release_pct [kick_record 1]} 5.0 1e-6
check boost_release_flipped {boost::release_pct [kick_record -1]} 5.0 1e-6
check_error boost_release_short {boost::release_pct [lrange [kick_record 1] 0 3000]} "*ends before*"
# a flip phase: up at each hold, down at each track
proc phase_record {} {
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {($time >= 0.5e-6 && $time < 1.5e-6) || $time >= 2e-6 ? 1.2 : 0.0}]
        lappend rows [list $time $phase 0.0 20e-6]
    }
    return $rows
}
check boost_edges_both {llength [boost::kick_edges [phase_record]]} 3
check boost_edges_rising_first {lindex [boost::kick_edges [phase_record] rising] 0} 0.5e-6 1e-12
check boost_edges_rising_last {lindex [boost::kick_edges [phase_record] rising] end} 2e-6 1e-12
check boost_edges_rising_count {llength [boost::kick_edges [phase_record] rising]} 2
# the clock generator powering up: phi2 starts at 0.1 V and wobbles near 0 V
proc powerup_record {} {
    set rows [phase_record]
    lset rows 0 1 0.1045
    lset rows 1 1 0.0
    lset rows 2 1 0.25
    lset rows 3 1 0.0
    return $rows
}
check boost_edges_powerup {lindex [boost::kick_edges [powerup_record] rising] 0} 0.5e-6 1e-12
check boost_edges_powerup_count {llength [boost::kick_edges [powerup_record] rising]} 2
check_error boost_edges_direction {boost::kick_edges [phase_record] falling} "*unknown edge*"
check_error boost_no_kick {boost::peak_ratios [lrange [kick_record 1] 0 900] 8e-6} "*no kick*"
