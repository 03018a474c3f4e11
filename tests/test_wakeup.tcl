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
