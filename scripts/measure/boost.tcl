source [file join [file dirname [info script]] waveform.tcl]

namespace eval boost {}

# rows of a wrdata table, columns in the order of its header
proc boost::read_table {path} {
    set columns [waveform::read $path]
    set names [dict keys $columns]
    set count [llength [dict get $columns [lindex $names 0]]]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach name $names {
            lappend row [lindex [dict get $columns $name] $index]
        }
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

# pairs the two sweeps into {input i_r i_l} points
proc boost::sweep {source sink} {
    set sourcerows [dict get $source rows]
    set sinkrows [dict get $sink rows]
    if {[llength $sourcerows] != [llength $sinkrows]} {
        error "boost: sweeps differ in length"
    }
    set points {}
    foreach a $sourcerows b $sinkrows {
        lassign $a input current_r
        lassign $b other current_l
        if {abs($input - $other) > 1e-9 * (1 + abs($input))} {
            error "boost: sweeps differ at input $input"
        }
        lappend points [list $input $current_r $current_l]
    }
    return $points
}

# i_l + i_r where i_l = i_r, interpolated
proc boost::idle_current {points} {
    set previous {}
    foreach point $points {
        lassign $point input current_r current_l
        set difference [expr {$current_r - $current_l}]
        if {$previous ne ""} {
            lassign $previous difference0 total0
            if {$difference0 == 0} {
                return $total0
            }
            if {$difference0 * $difference < 0 || $difference == 0} {
                set fraction [expr {$difference0 / ($difference0 - $difference)}]
                set total [expr {$current_r + $current_l}]
                return [expr {$total0 + $fraction * ($total - $total0)}]
            }
        }
        set previous [list $difference [expr {$current_r + $current_l}]]
    }
    error "boost: the sweep never balances i_l and i_r"
}

# a = (i_l + i_r - i0)/|i_l - i_r| at each point past i0/10 of imbalance.
# positive and negative are read where each direction is most unbalanced, the
# fully switched pair that sets the peak tail, because near i0/10 the ratio
# reads the dead zone of the rectifier instead of the mirror gain.
proc boost::gains {points idle} {
    if {$idle <= 0} {
        error "boost: idle current $idle is not positive"
    }
    set all {}
    set widest [dict create positive {} negative {}]
    foreach point $points {
        lassign $point input current_r current_l
        set difference [expr {$current_r - $current_l}]
        if {abs($difference) <= $idle / 10.0} {
            continue
        }
        set gain [expr {($current_r + $current_l - $idle) / abs($difference)}]
        lappend all $gain
        set direction [expr {$difference > 0 ? "positive" : "negative"}]
        set best [dict get $widest $direction]
        if {$best eq "" || abs($difference) > [lindex $best 0]} {
            set fraction [expr {min($current_r, $current_l) / max($current_r, $current_l)}]
            dict set widest $direction [list [expr {abs($difference)}] $gain $fraction $input]
        }
    }
    set result [dict create]
    foreach direction {positive negative} {
        set best [dict get $widest $direction]
        if {$best eq ""} {
            error "boost: the sweep does not reach i0/10 of imbalance in both directions"
        }
        lassign $best difference gain fraction input
        dict set result $direction $gain
        dict set result ${direction}_end [list $input $fraction]
    }
    dict set result small_min [tcl::mathfunc::min {*}$all]
    dict set result highest [tcl::mathfunc::max {*}$all]
    return $result
}

# a runaway anywhere shows as its largest gain, a healthy loop as its weaker
# direction, read only where the smaller current is under a fraction of the larger
proc boost::loop_gain {gains {switched 0.05}} {
    if {[dict get $gains highest] > 1} {
        return [dict get $gains highest]
    }
    foreach direction {positive negative} {
        lassign [dict get $gains ${direction}_end] input fraction
        if {$fraction > $switched} {
            error "boost: the $direction sweep ends at input $input with the pair not fully switched"
        }
    }
    return [expr {min([dict get $gains positive], [dict get $gains negative])}]
}

# times at which the kick column steps by more than 0.1 V, either way or
# only upward ("rising") where the column is the flip phase of a real hold
proc boost::kick_edges {rows {direction both}} {
    if {$direction ni {both rising}} {
        error "boost: unknown edge direction '$direction'"
    }
    if {$direction eq "rising"} {
        return [boost::rising_edges $rows]
    }
    set edges {}
    set level [lindex $rows 0 1]
    set count [llength $rows]
    for {set index 1} {$index < $count} {incr index} {
        set kick [lindex $rows $index 1]
        if {abs($kick - $level) > 0.1} {
            lappend edges [lindex $rows $index 0]
            while {$index + 1 < $count && abs([lindex $rows $index+1 1] - [lindex $rows $index 1]) > 1e-4} {
                incr index
            }
            set level [lindex $rows $index 1]
        }
    }
    if {[llength $edges] == 0} {
        error "boost: no kick found"
    }
    return $edges
}

# rising crossings of half the highest kick level: a clock phase whose
# power-up wobble near 0 V is no kick
proc boost::rising_edges {rows} {
    set high -1e9
    foreach row $rows {
        set high [expr {max($high, [lindex $row 1])}]
    }
    set threshold [expr {$high / 2.0}]
    set edges {}
    set previous [lindex $rows 0 1]
    foreach row [lrange $rows 1 end] {
        lassign $row time kick
        if {$previous < $threshold && $kick >= $threshold} {
            lappend edges $time
        }
        set previous $kick
    }
    if {[llength $edges] == 0} {
        error "boost: no kick found"
    }
    return $edges
}

# peak |output current| after each kick, over i0/2, with the sign of that peak
proc boost::peak_ratios {rows idle {direction both} {window 2e-9}} {
    if {$idle <= 0} {
        error "boost: idle current $idle is not positive"
    }
    set edges [boost::kick_edges $rows $direction]
    set times [lmap row $rows {lindex $row 0}]
    set currents [boost::window_mean $times [lmap row $rows {lindex $row 2}] $window]
    set ratios {}
    foreach start $edges stop [lrange $edges 1 end] {
        set peak 0.0
        foreach time $times current $currents {
            if {$time < $start || ($stop ne "" && $time >= $stop)} {
                continue
            }
            if {abs($current) > abs($peak)} {
                set peak $current
            }
        }
        lappend ratios [expr {abs($peak) / ($idle / 2.0)}] [expr {$peak < 0 ? -1 : 1}]
    }
    return $ratios
}

# mean over the window that ends at each sample, time-weighted, so that the
# sub-ns charge of the output node at a phase edge does not read as boost
proc boost::window_mean {times values window} {
    set integral [list 0.0]
    set total 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set total [expr {$total + 0.5 * ([lindex $values $i] + [lindex $values $i-1]) * $step}]
        lappend integral $total
    }
    set means {}
    set back 0
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set from [expr {$time - $window}]
        if {$from <= [lindex $times 0]} {
            lappend means [lindex $values $i]
            continue
        }
        while {[lindex $times $back+1] <= $from} {
            incr back
        }
        set t0 [lindex $times $back]
        set t1 [lindex $times $back+1]
        set v0 [lindex $values $back]
        set v1 [lindex $values $back+1]
        set fraction [expr {($from - $t0) / ($t1 - $t0)}]
        set vfrom [expr {$v0 + $fraction * ($v1 - $v0)}]
        set below [expr {[lindex $integral $back] + 0.5 * ($v0 + $vfrom) * ($from - $t0)}]
        lappend means [expr {([lindex $integral $i] - $below) / $window}]
    }
    return $means
}

# supply current 3 us after the last kick against the 100 ns before it, in %
proc boost::release_pct {rows {delay 3e-6} {direction both}} {
    set edge [lindex [boost::kick_edges $rows $direction] end]

    # time-weighted mean over 100 ns of track, ending 20 ns before the kick,
    # because the phases that lead the kick draw spikes on dense time steps
    set times [lmap row $rows {lindex $row 0}]
    set currents [lmap row $rows {lindex $row 3}]
    set before [waveform::mean $times $currents [expr {$edge - 120e-9}] [expr {$edge - 20e-9}]]
    if {$before <= 0} {
        error "boost: supply current before the kick is $before"
    }
    set time [expr {$edge + $delay}]
    if {$time > [lindex $times end]} {
        error "boost: the record ends before [format %g $time] s"
    }
    set after [waveform::at $times $currents $time]
    return [expr {100.0 * abs($after - $before) / $before}]
}
