namespace eval boost {}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc boost::read_table {path} {
    if {![file readable $path]} {
        error "boost: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 2} {
        error "boost: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "boost: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "boost: $path line $number: not a number: $field"
            }
        }
        lappend rows $fields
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

# a = (i_l + i_r - i0)/|i_l - i_r| wherever |i_l - i_r| > i0/10
proc boost::gains {points idle} {
    if {$idle <= 0} {
        error "boost: idle current $idle is not positive"
    }
    set positive {}
    set negative {}
    foreach point $points {
        lassign $point input current_r current_l
        set difference [expr {$current_r - $current_l}]
        if {abs($difference) <= $idle / 10.0} {
            continue
        }
        set gain [expr {($current_r + $current_l - $idle) / abs($difference)}]
        if {$difference > 0} {
            lappend positive $gain
        } else {
            lappend negative $gain
        }
    }
    if {[llength $positive] == 0 || [llength $negative] == 0} {
        error "boost: the sweep does not reach i0/10 of imbalance in both directions"
    }
    set all [concat $positive $negative]
    return [dict create \
        positive [tcl::mathfunc::min {*}$positive] \
        negative [tcl::mathfunc::min {*}$negative] \
        lowest [tcl::mathfunc::min {*}$all] \
        highest [tcl::mathfunc::max {*}$all]]
}

# a runaway shows as its largest gain, a healthy loop as its smallest
proc boost::loop_gain {gains} {
    if {[dict get $gains highest] > 1} {
        return [dict get $gains highest]
    }
    return [dict get $gains lowest]
}

# times at which the kick column steps by more than 0.1 V
proc boost::kick_edges {rows} {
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

# peak |output current| after each kick, over i0/2, with the sign of that peak
proc boost::peak_ratios {rows idle} {
    if {$idle <= 0} {
        error "boost: idle current $idle is not positive"
    }
    set edges [boost::kick_edges $rows]
    set ratios {}
    foreach start $edges stop [lrange $edges 1 end] {
        set peak 0.0
        foreach row $rows {
            lassign $row time kick current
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

# value of column at time, linear between samples
proc boost::value_at {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        if {$now >= $time} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            set then [lindex $previous 0]
            set fraction [expr {$now == $then ? 1.0 : ($time - $then) / ($now - $then)}]
            set first [lindex $previous $column]
            return [expr {$first + $fraction * ([lindex $row $column] - $first)}]
        }
        set previous $row
    }
    error "boost: the record ends before [format %g $time] s"
}

# supply current 3 us after the last kick against the 100 ns before it, in %
proc boost::release_pct {rows {delay 3e-6}} {
    set edge [lindex [boost::kick_edges $rows] end]
    set sum 0.0
    set count 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $edge - 100e-9 && $time < $edge} {
            set sum [expr {$sum + [lindex $row 3]}]
            incr count
        }
    }
    if {$count == 0} {
        error "boost: no samples before the kick"
    }
    set before [expr {$sum / $count}]
    if {$before <= 0} {
        error "boost: supply current before the kick is $before"
    }
    set after [boost::value_at $rows 3 [expr {$edge + $delay}]]
    return [expr {100.0 * abs($after - $before) / $before}]
}
