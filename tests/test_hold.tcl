source [file join $root scripts measure hold.tcl]

# a made-up bench record on a 1 ns grid: holds begin at the given falling
# edges, the output sits at a known level in each hold and at 0.45 V in track
proc synthetic_hold {edges lengths inputs helds {x_dips {}}} {
    set table [dict create time {} v(clk_s) {} v(vout) {} v(vin_source) {} v(xdut.x) {}]
    set end [expr {[lindex $edges end] + [lindex $lengths end]}]
    set steps [expr {int(round($end / 1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 1e-9}]
        set clock 1.2
        set out 0.45
        set x 0.45
        set input [lindex $inputs 0]
        foreach edge $edges length $lengths level $inputs held $helds dip [concat $x_dips {}] {
            if {$t >= $edge - 400e-9} {
                set input $level
            }
            if {$t >= $edge && $t < $edge + $length} {
                set clock [expr {$t < $edge + 0.5e-9 ? 0.6 : 0.0}]
                set out $held
                if {$dip ne "" && $t < $edge + 20e-9} {
                    set x $dip
                }
            }
        }
        dict lappend table time $t
        dict lappend table v(clk_s) $clock
        dict lappend table v(vout) $out
        dict lappend table v(vin_source) $input
        dict lappend table v(xdut.x) $x
    }
    return $table
}

# the six step holds, then the 13 transfer holds at 1 MS/s with a bow of
# 0.2 mV at mid-span on a gain of 0.999
set edges {1.9e-6 2.9e-6 3.9e-6 7.45e-6 8.45e-6 12.0e-6}
set lengths {0.5e-6 0.5e-6 3.05e-6 0.5e-6 3.05e-6 3.01e-6}
set inputs {0.24 0.84 0.84 0.24 0.24 0.54}
set transfer_levels {0.54 0.24 0.84 0.39 0.69 0.29 0.79 0.44 0.64 0.34 0.74 0.49 0.59}
set transfer_helds {}
foreach level $transfer_levels {
    set bow [expr {0.2e-3 * (1.0 - pow(($level - 0.54) / 0.3, 2))}]
    lappend transfer_helds [expr {0.54 + 0.999 * ($level - 0.54) + 0.0011 + $bow}]
}
for {set index 0} {$index < 13} {incr index} {
    lappend edges [expr {15.5e-6 + $index * 1e-6}]
    lappend lengths 0.5e-6
}
lappend inputs {*}$transfer_levels
proc with_transfer {helds} {
    return [concat $helds $::transfer_helds]
}

# settling 0.4 mV up and -0.5 mV down, held errors 0.3, -0.9 and 0.8 mV
set table [synthetic_hold $edges $lengths $inputs [with_transfer {0.2405 0.8412 0.8408 0.2398 0.2403 0.5391}] {{} 0.06 {} 0.9 {} {}}]
set figures [hold::figures $table 1.2]
check "hold: settling, down worse" {dict get $figures settle_error_mv} 0.5 1e-6
check "hold: settling up, signed" {dict get $figures settle_up_mv} 0.4 1e-6
check "hold: settling down, signed" {dict get $figures settle_down_mv} -0.5 1e-6
check "hold: held error, middle worst" {dict get $figures held_error_mv} 0.9 1e-6
check "hold: held error at 0.84 V" {dict get $figures held_high_mv} 0.8 1e-6
check "hold: x low" {dict get $figures x_min_v} 0.06 1e-9
check "hold: x high" {dict get $figures x_max_v} 0.9 1e-9
check "hold: transfer levels" {dict get $figures transfer_levels} 13 0
check "hold: transfer bow, endpoint fit" {dict get $figures transfer_inl_mv} 0.2 1e-6
check "hold: transfer bow at mid-span" {dict get $figures transfer_inl_level_v} 0.54 1e-9
check "hold: transfer gain error" {dict get $figures transfer_gain_error_pct} -0.1 1e-6

# the same with the larger figures swapped between the steps and levels
set table [synthetic_hold $edges $lengths $inputs [with_transfer {0.2405 0.8415 0.8408 0.2398 0.2403 0.5397}]]
set figures [hold::figures $table 1.2]
check "hold: settling, up worse" {dict get $figures settle_error_mv} 0.7 1e-6
check "hold: held error, high worst" {dict get $figures held_error_mv} 0.8 1e-6

# a record with one hold missing cannot be judged
set table [synthetic_hold [lrange $edges 0 4] [lrange $lengths 0 4] [lrange $inputs 0 4] {0.24 0.84 0.84 0.24 0.24}]
check_error "hold: a hold missing" {hold::figures $table 1.2} "*found 5 holds*"

# transfer levels that do not span the range cannot be fitted
check_error "hold: transfer span" {hold::transfer {0.5 0.6 0.55} {0.5 0.6 0.55}} "*span*"

# offset: one hold, read 400 ns in, signed, in both directions
set table [synthetic_hold {1.5e-6} {0.5e-6} {0.54} {0.5463}]
check "offset: positive" {dict get [hold::offset $table 1.2] offset_mv} 6.3 1e-6
set table [synthetic_hold {1.5e-6} {0.5e-6} {0.54} {0.5321}]
check "offset: negative" {dict get [hold::offset $table 1.2] offset_mv} -7.9 1e-6
set table [synthetic_hold {1.5e-6 2.5e-6} {0.5e-6 0.5e-6} {0.54 0.54} {0.54 0.54}]
check_error "offset: two holds" {hold::offset $table 1.2} "*expected 1*"

# overshoot: the step up rings 2 mV past its settled level for 20 ns
proc ringing_hold {edges lengths inputs helds ring} {
    set table [synthetic_hold $edges $lengths $inputs $helds]
    set times [dict get $table time]
    set out [dict get $table v(vout)]
    set ringed {}
    foreach t $times v $out {
        if {$t >= [lindex $edges 1] + 100e-9 && $t < [lindex $edges 1] + 120e-9} {
            set v [expr {$v + $ring}]
        }
        lappend ringed $v
    }
    dict set table v(vout) $ringed
    return $table
}
set helds [with_transfer {0.2405 0.8412 0.8408 0.2398 0.2403 0.5391}]
set figures [hold::figures [ringing_hold $edges $lengths $inputs $helds 0.002] 1.2]
check "hold: overshoot of the step up" {dict get $figures overshoot_mv} 2.4 1e-6
# with no ring the step down, held 0.5 mV under its settled level, is the worse
set figures [hold::figures [synthetic_hold $edges $lengths $inputs $helds] 1.2]
check "hold: overshoot of the step down" {dict get $figures overshoot_mv} 0.5 1e-6

# settling against time: the step up decays from 2 mV over 100 ns, the step
# down from -6 mV over 50 ns, on top of their 0.4 and -0.5 mV at 400 ns
proc tailed_hold {edges lengths inputs helds tails} {
    set table [synthetic_hold $edges $lengths $inputs $helds]
    set tailed {}
    foreach t [dict get $table time] v [dict get $table v(vout)] {
        foreach edge $edges length $lengths tail $tails {
            if {$tail ne "" && $t >= $edge && $t < $edge + $length} {
                lassign $tail amplitude tau
                set v [expr {$v + $amplitude * exp(-($t - $edge) / $tau)}]
            }
        }
        lappend tailed $v
    }
    dict set table v(vout) $tailed
    return $table
}
set tails {{} {2e-3 100e-9} {} {-6e-3 50e-9} {} {}}
set figures [hold::figures [tailed_hold $edges $lengths $inputs $helds $tails] 1.2]
proc tail_mv {base amplitude tau delay} {
    return [expr {$base + 1e3 * $amplitude * exp(-$delay / $tau)}]
}
check "hold: settling at 100 ns, down worse" {dict get $figures settle_100ns_mv} [expr {-[tail_mv -0.5 -6e-3 50e-9 100e-9]}] 1e-6
check "hold: settling at 200 ns, up worse" {dict get $figures settle_200ns_mv} [tail_mv 0.4 2e-3 100e-9 200e-9] 1e-6
check "hold: settling at 300 ns, down worse again" {dict get $figures settle_300ns_mv} [expr {-[tail_mv -0.5 -6e-3 50e-9 300e-9]}] 1e-6
check "hold: settling at 400 ns keeps its name" {dict get $figures settle_error_mv} [expr {-[tail_mv -0.5 -6e-3 50e-9 400e-9]}] 1e-6

# track: nine holds 5/9 of a 490 kHz period apart, with an error of
# 0.5 mV offset, 2 mV at the fundamental and 0.7 mV at the third harmonic
# (a frequency near 490 kHz that puts every edge on the 1 ns grid)
set spacing 1.134e-6
set frequency [expr {5.0 / 9 / $spacing}]
set pi [expr {acos(-1)}]
set track_edges {}
set track_lengths {}
set track_inputs {}
set track_helds {}
for {set n 0} {$n < 9} {incr n} {
    set edge [expr {1.9e-6 + $n * $spacing}]
    set phase [expr {2 * $pi * $frequency * ($edge - 1.9e-6)}]
    set level [expr {0.54 + 0.3 * sin($phase)}]
    lappend track_edges $edge
    lappend track_lengths 0.5e-6
    lappend track_inputs $level
    lappend track_helds [expr {$level + 0.5e-3 + 2e-3 * cos($phase + 0.3) + 0.7e-3 * sin(3 * $phase)}]
}
set figures [hold::track [synthetic_hold $track_edges $track_lengths $track_inputs $track_helds] 1.2 $frequency 0.3]
check "track: offset" {dict get $figures track_offset_mv} 0.5 1e-6
check "track: fundamental" {dict get $figures track_h1_mv} 2.0 1e-3
check "track: second harmonic" {dict get $figures track_h2_mv} 0.0 1e-3
check "track: third harmonic" {dict get $figures track_h3_mv} 0.7 1e-3
check "track: fourth harmonic" {dict get $figures track_h4_mv} 0.0 1e-3
check "track: spur-free range" {dict get $figures track_sfdr_db} [expr {20 * log10(0.3 / 0.7e-3)}] 0.02
check "track: largest harmonic" {dict get $figures track_spur_order} 3 0
check_error "track: too few holds" {hold::track [synthetic_hold [lrange $track_edges 0 7] [lrange $track_lengths 0 7] [lrange $track_inputs 0 7] [lrange $track_helds 0 7]] 1.2 $frequency 0.3} "*resolve no more than 3*"
