# reading and measuring ngspice wrdata tables
# tables come from wrdata with wr_singlescale and wr_vecnames set, so the
# first line names the columns and the first column is the scale

namespace eval waveform {}

proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform: $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "waveform: $path line $number has [llength $fields] fields, expected $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "waveform: $path line $number: '$field' is no number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# linear interpolation of values at time t
proc waveform::at {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "waveform: time $t outside $first .. $last"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# times at which values cross level, in the direction rise or fall
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# time-weighted mean over t0 .. t1, trapezoidal
proc waveform::mean {times values t0 t1} {
    if {$t1 <= $t0} {
        error "waveform: empty window $t0 .. $t1"
    }
    set sum 0.0
    set previous_t $t0
    set previous_v [waveform::at $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [waveform::at $times $values $t1]
    set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# extremes of values within t0 .. t1, ends interpolated
proc waveform::extremes {times values t0 t1} {
    set low [waveform::at $times $values $t0]
    set high $low
    foreach t $times v $values {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        if {$v < $low} {set low $v}
        if {$v > $high} {set high $v}
    }
    set v [waveform::at $times $values $t1]
    if {$v < $low} {set low $v}
    if {$v > $high} {set high $v}
    return [list $low $high]
}

# last time within t0 .. t1 at which values lie outside final +- tolerance;
# t0 when they never do
proc waveform::settled {times values t0 t1 final tolerance} {
    if {$tolerance <= 0} {
        error "waveform: tolerance must be positive"
    }
    set last $t0
    foreach t $times v $values {
        if {$t < $t0} continue
        if {$t > $t1} break
        if {abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    return $last
}

# the entry of largest magnitude, with its sign
proc waveform::worst {numbers} {
    if {[llength $numbers] == 0} {
        error "waveform: nothing to pick a worst from"
    }
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {abs($number) > abs($worst)} {
            set worst $number
        }
    }
    return $worst
}

# nan and inf count as numbers to string is double, so they are refused here
proc waveform::finite {value} {
    return [expr {[string is double -strict $value] && [regexp {^[-+0-9.eE]+$} $value]}]
}

# figures printed as "name = value" lines among simulator output, each a
# finite number printed once; where names the output in messages
proc waveform::figures {text where} {
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![waveform::finite $value]} {
            error "$where line $number: '$value' is no finite number"
        }
        if {[dict exists $figures $name]} {
            error "$where prints $name twice"
        }
        dict set figures $name $value
    }
    return $figures
}
