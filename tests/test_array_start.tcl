source [file join $root scripts measure hold.tcl]

# made-up array_start record on a 1 ns grid: out holds {value at 400 ns,
# value from 1 us on} in each hold, the plate sits at its given start for the
# 300 ns of track before each hold, and x dips or peaks for 20 ns
proc synthetic_array {edges lengths helds plates extremes} {
    set names {time v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set end [expr {[lindex $edges end] + [lindex $lengths end] + 10e-9}]
    set steps [expr {int(round($end / 1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 1e-9}]
        set clock 1.2
        set out 0.45
        set x 0.45
        set plate 0.45
        foreach edge $edges length $lengths held $helds start $plates extreme $extremes {
            if {$t >= $edge - 300e-9 && $t < $edge + 60e-9} {
                set plate $start
            }
            if {$t >= $edge && $t < $edge + $length} {
                set clock [expr {$t < $edge + 0.5e-9 ? 0.6 : 0.0}]
                lassign $held early late
                set out [expr {$t < $edge + 1e-6 ? $early : $late}]
                if {$extreme ne "" && $t >= $edge + 60e-9 && $t < $edge + 80e-9} {
                    set x $extreme
                }
            }
        }
        foreach name $names value [list $t $clock $out 0.54 $x $plate] {
            dict lappend table $name $value
        }
    }
    return $table
}

set edges {1.9e-6 2.9e-6 3.9e-6 4.9e-6 8.45e-6 9.45e-6 10.45e-6 11.45e-6}
set lengths {0.5e-6 0.5e-6 0.5e-6 3.05e-6 0.5e-6 0.5e-6 0.5e-6 3.01e-6}
set plates {0.84 0.0 0.0 0.84 0.84 1.2 1.2 0.24}
set extremes {0.02 0.06 0.05 {} 0.97 0.95 0.96 {}}

# after the vss reset 0.6 mV drawing and -0.1 mV feeding, after the vdd reset
# -0.7 mV drawing and 0.1 mV feeding; charge against the reference's 400 ns
# value; x in the short holds, which carry no reset, left out
set helds {{0.8 0.8} {0.8404 0.8404} {0.8397 0.8397} {0.8400 0.8398} {0.2 0.2} {0.2395 0.2395} {0.2403 0.2403} {0.2400 0.2402}}
set figures [hold::array_start [synthetic_array $edges $lengths $helds $plates $extremes] 1.2]
check "array_start: settling, vdd reset drawing worse" {dict get $figures settle_error_mv} 0.7 1e-6
check "array_start: vss reset, drawing" {dict get $figures settle_low_draw_mv} 0.6 1e-6
check "array_start: vss reset, feeding" {dict get $figures settle_low_feed_mv} -0.1 1e-6
check "array_start: vdd reset, drawing" {dict get $figures settle_high_draw_mv} -0.7 1e-6
check "array_start: vdd reset, feeding" {dict get $figures settle_high_feed_mv} 0.1 1e-6
check "array_start: charge after the vss reset, drawing" {dict get $figures charge_low_draw_fc} 1.2 1e-6
check "array_start: charge after the vdd reset, drawing" {dict get $figures charge_high_draw_fc} -1.5 1e-6
check "array_start: charge after the vdd reset, feeding" {dict get $figures charge_high_feed_fc} 0.9 1e-6
check "array_start: current shift at the low level" {dict get $figures current_shift_low_mv} -0.7 1e-6
check "array_start: current shift at the high level" {dict get $figures current_shift_high_mv} 0.8 1e-6
check "array_start: x low" {dict get $figures x_min_v} 0.05 1e-9
check "array_start: x high" {dict get $figures x_max_v} 0.96 1e-9

# the vss reset worse
set helds {{0.8 0.8} {0.8407 0.8407} {0.8397 0.8397} {0.8400 0.8398} {0.2 0.2} {0.2395 0.2395} {0.2403 0.2403} {0.2400 0.2402}}
set figures [hold::array_start [synthetic_array $edges $lengths $helds $plates $extremes] 1.2]
check "array_start: settling, vss reset worse" {dict get $figures settle_error_mv} 0.9 1e-6

# a plate that was never reset, a missing hold and a missing column
set table [synthetic_array $edges $lengths $helds {0.84 0.0 0.84 0.84 0.84 1.2 1.2 0.24} $extremes]
check_error "array_start: plate not reset to vss" {hold::array_start $table 1.2} "*plate at 0.840 V when the low reset*"
set table [synthetic_array $edges $lengths $helds {0.84 0.0 0.0 0.84 0.84 1.2 0.24 0.24} $extremes]
check_error "array_start: plate not reset to vdd" {hold::array_start $table 1.2} "*plate at 0.240 V when the high reset*"
set table [synthetic_array [lrange $edges 0 6] [lrange $lengths 0 6] [lrange $helds 0 6] [lrange $plates 0 6] [lrange $extremes 0 6]]
check_error "array_start: a hold missing" {hold::array_start $table 1.2} "*found 7 holds*"
set table [synthetic_array $edges $lengths $helds $plates $extremes]
dict unset table v(array_plate)
check_error "array_start: no plate column" {hold::array_start $table 1.2} "*no column 'v(array_plate)'*"
