source [file join $root scripts measure hold.tcl]

# made-up wake-up record: en rises at 0.2 us, ready at 1.9 us, holds begin
# at the given edges, and two bias lines charge exponentially from 0
proc synthetic_wakeup {ready edges lengths helds taus {length 6.0e-6}} {
    set names {time v(en) v(ready) v(clk_s) v(vout) i(vmeasure) v(line0) v(line1)}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set steps [expr {int(round($length / 1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 1e-9}]
        set en [expr {$t >= 0.2e-6 ? 1.2 : 0.0}]
        set rdy [expr {$t >= $ready ? 1.2 : 0.0}]
        set clock 1.2
        set out 0.45
        set current [expr {$t < $ready ? 1e-3 : 20e-6}]
        foreach edge $edges hold $lengths held $helds {
            if {$t >= $edge && $t < $edge + 0.5e-6} {
                set current 40e-6
            }
            if {$t >= $edge && $t < $edge + $hold} {
                set clock 0.0
                set out $held
            }
        }
        dict lappend table time $t
        dict lappend table v(en) $en
        dict lappend table v(ready) $rdy
        dict lappend table v(clk_s) $clock
        dict lappend table v(vout) $out
        dict lappend table i(vmeasure) $current
        foreach tau $taus name {v(line0) v(line1)} final {0.47 0.8} {
            set value [expr {$t < 0.2e-6 ? 0.0 : $final * (1 - exp(-($t - 0.2e-6) / $tau))}]
            dict lappend table $name $value
        }
    }
    return $table
}

set table [synthetic_wakeup 1.9e-6 {1.905e-6 2.905e-6} {0.5e-6 3.02e-6} {0.8401 0.8399} {0.2e-6 0.3e-6}]
set figures [hold::wakeup $table 1.2 {v(line0) v(line1)}]
check "wakeup: ready" {dict get $figures ready_us} 1.7 1e-3
check "wakeup: first sample against settled" {dict get $figures settle_error_mv} 0.2 1e-6
# the slower line settles to 1% at 0.2 + 0.3 ln 100 us
check "wakeup: margin, slow line second" {dict get $figures startup_margin_us} [expr {1.9 - 0.2 - 0.3 * log(100)}] 2e-3
set table [synthetic_wakeup 1.9e-6 {1.905e-6 2.905e-6} {0.5e-6 3.02e-6} {0.8401 0.8399} {0.3e-6 0.2e-6}]
set figures [hold::wakeup $table 1.2 {v(line0) v(line1)}]
check "wakeup: margin, slow line first" {dict get $figures startup_margin_us} [expr {1.9 - 0.2 - 0.3 * log(100)}] 2e-3

# a line still moving at ready gives a negative margin
set table [synthetic_wakeup 1.0e-6 {1.005e-6 2.005e-6} {0.5e-6 3.02e-6} {0.84 0.84} {0.2e-6 0.3e-6} 5.2e-6]
check "wakeup: early ready" {expr {[dict get [hold::wakeup $table 1.2 {v(line0) v(line1)}] startup_margin_us] < 0}} 1
check_error "wakeup: unknown line" {hold::wakeup $table 1.2 {v(line0) v(line2)}} "*no column*"

# the first hold must follow ready by 5 ns
set table [synthetic_wakeup 1.9e-6 {1.95e-6 2.95e-6} {0.5e-6 3.02e-6} {0.84 0.84} {0.2e-6 0.3e-6}]
check_error "wakeup: late first edge" {hold::wakeup $table 1.2 {v(line0)}} "*not 5 ns*"

# supply: 40 uA in the first 0.5 us of each hold, 20 uA else, 1 mA before ready
set table [synthetic_wakeup 1.9e-6 {1.905e-6 2.905e-6 3.905e-6} {0.5e-6 0.5e-6 0.5e-6} {0.5 0.5 0.5} {0.2e-6 0.3e-6}]
check_error "supply: no block meters" {hold::supply $table 1.2 2} "*saved no block meters*"
check_error "supply: too few periods" {hold::supply $table 1.2 3} "*need 4*"

# two block meters that take a third and two thirds of the supply
proc metered {table {share 1.0}} {
    set supply [dict get $table i(vmeasure)]
    dict set table i(v.xdut.vmeter_bias) [lmap value $supply {expr {$value / 3.0}}]
    dict set table i(v.xdut.vmeter_holdamp) [lmap value $supply {expr {$share * 2.0 * $value / 3.0}}]
    return $table
}
set figures [hold::supply [metered $table] 1.2 2]
check "supply: two periods after ready" {dict get $figures active_ua} 30.0 0.05
check "supply: first block" {dict get $figures bias_ua} 10.0 0.02
check "supply: second block" {dict get $figures holdamp_ua} 20.0 0.03
check_error "supply: meters short of the supply" {hold::supply [metered $table 0.99] 1.2 2} "*add up to 29.8*"

# power-down: the early 1 mA is outside the last microsecond
check "powerdown: last window" {dict get [hold::powerdown $table 1e-6] idd_na} 20000.0 1.0

# made-up record of two wake-ups on a 2 ns grid. Each wake-up is
# {en_rise en_fall ready {first second} {first_length second_length}
# {first_held second_held} plate}; vcm charges to 0.47 V with 0.2 us after en
# and takes a 1 mV bump that decays with 0.2 us after each short hold
proc synthetic_wakeups {wakes length} {
    set names {time v(en) v(ready) v(clk_s) v(vout) v(array_plate) v(xdut.vcm) v(line0)}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set steps [expr {int(round($length / 2e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 2e-9}]
        set en 0.0
        set rdy 0.0
        set clock 1.2
        set out 0.45
        set plate 0.54
        set vcm 0.0
        set line 0.0
        foreach wake $wakes {
            lassign $wake rise fall ready edges lengths helds start
            if {$t >= $rise && $t < $fall} {
                set en 1.2
                set vcm [expr {0.47 * (1 - exp(-($t - $rise) / 0.2e-6))}]
                set line [expr {0.8 * (1 - exp(-($t - $rise) / 0.2e-6))}]
                if {$t >= $ready} {
                    set rdy 1.2
                }
                if {$t < [lindex $edges 0] + 60e-9} {
                    set plate $start
                }
            }
            foreach edge $edges hold $lengths held $helds {
                if {$t >= $edge && $t < $edge + $hold} {
                    set clock 0.0
                    set out $held
                }
                if {$hold < 1e-6 && $t >= $edge + $hold && $en > 0} {
                    set vcm [expr {$vcm + 1e-3 * exp(-($t - $edge - $hold) / 0.2e-6)}]
                }
            }
        }
        foreach name $names value [list $t $en $rdy $clock $out $plate $vcm $line] {
            dict lappend table $name $value
        }
    }
    return $table
}

set first {0.2e-6 6.0e-6 1.9e-6 {1.905e-6 2.905e-6} {0.5e-6 3.02e-6} {0.2403 0.2400} 0.84}
set second {6.5e-6 20e-6 8.2e-6 {8.205e-6 9.205e-6} {0.5e-6 3.02e-6} {0.8398 0.8400} 0.24}
set figures [hold::wakeup [synthetic_wakeups [list $first $second] 12.3e-6] 1.2 {v(line0) v(xdut.vcm)}]
check "wakeups: worst of both" {dict get $figures settle_error_mv} 0.3 1e-6
check "wakeups: plate above the sample" {dict get $figures settle_fall_mv} 0.3 1e-6
check "wakeups: plate below the sample" {dict get $figures settle_rise_mv} -0.2 1e-6
check "wakeups: plate before the rise" {dict get $figures plate_rise_v} 0.24 1e-9
check "wakeups: ready after the second en" {dict get $figures ready_rise_us} 1.7 3e-3
# vcm short of its level at ready by 0.47 V e^-8.5, and at the reference
# edge 1 mV e^(-0.495 / 0.2) above it
check "wakeups: vcm at ready" {dict get $figures vcm_ready_fall_mv} [expr {-470 * exp(-8.5)}] 2e-3
check "wakeups: vcm at the reference edge" {dict get $figures vcm_reference_rise_mv} [expr {exp(-2.475)}] 2e-2
check "wakeups: vcm worst at ready" {dict get $figures vcm_ready_mv} [expr {470 * exp(-8.5)}] 2e-3

# en falling before the settled read, and two wake-ups of one step
set early {0.2e-6 5.0e-6 1.9e-6 {1.905e-6 2.905e-6} {0.5e-6 2.0e-6} {0.2403 0.2400} 0.84}
check_error "wakeups: en falls too soon" {hold::wakeup [synthetic_wakeups [list $early $second] 12.3e-6] 1.2 {v(line0)}} "*en falls before the settled read*"
set same {6.5e-6 20e-6 8.2e-6 {8.205e-6 9.205e-6} {0.5e-6 3.02e-6} {0.2398 0.2400} 0.84}
check_error "wakeups: one step twice" {hold::wakeup [synthetic_wakeups [list $first $same] 12.3e-6] 1.2 {v(line0)}} "*two wake-ups step fall*"

# the same wake-ups as two runs, one table each
set fall_run [synthetic_wakeups [list $first] 7.0e-6]
set rise_run [synthetic_wakeups [list {0.2e-6 20e-6 1.9e-6 {1.905e-6 2.905e-6} {0.5e-6 3.02e-6} {0.8398 0.8400} 0.24}] 7.0e-6]
set figures [hold::wakeups [list $fall_run $rise_run] 1.2 {v(line0) v(xdut.vcm)}]
check "two runs: worst of both" {dict get $figures settle_error_mv} 0.3 1e-6
check "two runs: rise kept" {dict get $figures settle_rise_mv} -0.2 1e-6
check "two runs: fall kept" {dict get $figures settle_fall_mv} 0.3 1e-6
check "two runs: ready" {dict get $figures ready_us} 1.7 3e-3
check_error "two runs: one step twice" {hold::wakeups [list $fall_run $fall_run] 1.2 {v(line0)}} "*two runs give*"
