# figures of the whole-circuit benches, from their wrdata tables

source [file join [file dirname [info script]] waveform.tcl]

namespace eval hold {
    # hold begins at the 50% point of the falling clk_s edge at the pin
    variable sample_delay 400e-9
    variable settled_delay 3e-6
    variable roles {preset step_up settled_high step_down settled_low settled_middle}

    # the transfer holds that follow, read just before their track begins
    variable transfer_holds 13
    variable transfer_delay 480e-9
}

# beginnings of the holds, from the pin's clk_s
proc hold::edges {table supply} {
    set times [waveform::column $table time]
    return [waveform::crossings $times [waveform::column $table v(clk_s)] [expr {$supply / 2.0}] fall]
}

proc hold::figures {table supply} {
    variable sample_delay
    variable settled_delay
    variable roles
    variable transfer_holds
    variable transfer_delay
    set times [waveform::column $table time]
    set out [waveform::column $table v(vout)]
    set input [waveform::column $table v(vin_source)]
    set x [waveform::column $table v(xdut.x)]
    set edges [hold::edges $table $supply]
    set count [expr {[llength $roles] + $transfer_holds}]
    if {[llength $edges] != $count} {
        error "hold: found [llength $edges] holds, expected $count"
    }
    set transfer_edges [lrange $edges [llength $roles] end]
    foreach role $roles edge [lrange $edges 0 [llength $roles]-1] {
        set begin($role) $edge
        set level($role) [waveform::at $times $input $edge]
        set delay [expr {[string match settled_* $role] ? $settled_delay : $sample_delay}]
        set held($role) [waveform::at $times $out [expr {$edge + $delay}]]
    }

    set settle_up [expr {1e3 * ($held(step_up) - $held(settled_high))}]
    set settle_down [expr {1e3 * ($held(step_down) - $held(settled_low))}]
    set errors {}
    foreach role {settled_low settled_middle settled_high} {
        lappend errors [expr {1e3 * ($held($role) - $level($role))}]
    }

    # x must stay inside the rails while the flip settles
    set x_low 1e9
    set x_high -1e9
    foreach edge $edges {
        lassign [waveform::extremes $times $x $edge [expr {$edge + $sample_delay}]] low high
        set x_low [expr {min($x_low, $low)}]
        set x_high [expr {max($x_high, $high)}]
    }

    # largest excursion past the settled level while a step settles
    lassign [waveform::extremes $times $out $begin(step_up) [expr {$begin(step_up) + $sample_delay}]] low high
    set overshoot_up [expr {1e3 * ($high - $held(settled_high))}]
    lassign [waveform::extremes $times $out $begin(step_down) [expr {$begin(step_down) + $sample_delay}]] low high
    set overshoot_down [expr {1e3 * ($held(settled_low) - $low)}]

    set worst_settle [waveform::worst [list $settle_up $settle_down]]
    set worst_error [waveform::worst $errors]
    set figures [dict create \
        settle_error_mv [expr {abs($worst_settle)}] \
        held_error_mv [expr {abs($worst_error)}] \
        settle_up_mv $settle_up \
        settle_down_mv $settle_down \
        held_low_mv [lindex $errors 0] \
        held_middle_mv [lindex $errors 1] \
        held_high_mv [lindex $errors 2] \
        overshoot_mv [expr {max($overshoot_up, $overshoot_down)}] \
        x_min_v $x_low \
        x_max_v $x_high]

    # the error against time shows a slow doublet that the 400 ns read hides
    foreach delay {100 200 300} {
        set up [waveform::at $times $out [expr {$begin(step_up) + $delay * 1e-9}]]
        set down [waveform::at $times $out [expr {$begin(step_down) + $delay * 1e-9}]]
        set worst [waveform::worst [list [expr {$up - $held(settled_high)}] [expr {$down - $held(settled_low)}]]]
        dict set figures settle_${delay}ns_mv [expr {1e3 * abs($worst)}]
    }

    set levels {}
    set values {}
    foreach edge $transfer_edges {
        lappend levels [waveform::at $times $input $edge]
        lappend values [waveform::at $times $out [expr {$edge + $transfer_delay}]]
    }
    return [dict merge $figures [hold::transfer $levels $values]]
}

# endpoint-fit integral nonlinearity of held values against their inputs
proc hold::transfer {levels values} {
    set order [lsort -real -indices $levels]
    set first [lindex $order 0]
    set last [lindex $order end]
    set low [lindex $levels $first]
    set high [lindex $levels $last]
    if {$high - $low < 0.3} {
        error "hold: transfer levels span [expr {$high - $low}] V"
    }
    set slope [expr {([lindex $values $last] - [lindex $values $first]) / ($high - $low)}]
    set worst 0.0
    set worst_level $low
    foreach level $levels value $values {
        set line [expr {[lindex $values $first] + $slope * ($level - $low)}]
        set deviation [expr {1e3 * ($value - $line)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_level $level
        }
    }
    return [dict create \
        transfer_inl_mv [expr {abs($worst)}] \
        transfer_inl_signed_mv $worst \
        transfer_inl_level_v $worst_level \
        transfer_gain_error_pct [expr {100.0 * ($slope - 1.0)}] \
        transfer_levels [llength $levels]]
}

# one sample at the first hold: held value against the input, signed
proc hold::offset {table supply} {
    variable sample_delay
    set times [waveform::column $table time]
    set edges [hold::edges $table $supply]
    if {[llength $edges] != 1} {
        error "offset: found [llength $edges] holds, expected 1"
    }
    set edge [lindex $edges 0]
    set held [waveform::at $times [waveform::column $table v(vout)] [expr {$edge + $sample_delay}]]
    set level [waveform::at $times [waveform::column $table v(vin_source)] $edge]
    return [dict create offset_mv [expr {1e3 * ($held - $level)}]]
}

# converter array reset to vss before a 0.84 V sample and to vdd before a
# 0.24 V sample. At each level a short hold sets the history, two reset holds
# follow, the array drawing its stated current from out in the first and
# feeding it in the second, and then a stretched hold whose plate starts at
# the sample and draws nothing. The charge that x loses is the hold capacitor
# times the shift of the value held 400 ns into a reset hold against that of
# the reference hold, positive when out ends high. What the reset disturbs and
# has not settled by then counts too.
proc hold::array_start {table supply {hold_capacitor 3e-12}} {
    variable sample_delay
    variable settled_delay
    set times [waveform::column $table time]
    set out [waveform::column $table v(vout)]
    set x [waveform::column $table v(xdut.x)]
    set plate [waveform::column $table v(array_plate)]
    set edges [hold::edges $table $supply]
    if {[llength $edges] != 8} {
        error "array_start: found [llength $edges] holds, expected 8"
    }

    set figures {}
    set errors {}
    set x_low 1e9
    set x_high -1e9
    foreach {preset draw feed reference} $edges name {low high} rail [list 0.0 $supply] {
        set next [waveform::at $times $out [expr {$reference + $sample_delay}]]
        set settled [waveform::at $times $out [expr {$reference + $settled_delay}]]
        foreach reset [list $draw $feed] way {draw feed} {
            set start [waveform::at $times $plate $reset]
            if {abs($start - $rail) > 0.05} {
                error "array_start: plate at [format %.3f $start] V when the $name reset hold begins, not $rail V"
            }
            set held($way) [waveform::at $times $out [expr {$reset + $sample_delay}]]
            set error [expr {1e3 * ($held($way) - $settled)}]
            lappend errors $error
            dict set figures settle_${name}_${way}_mv $error
            dict set figures charge_${name}_${way}_fc [expr {1e15 * $hold_capacitor * ($held($way) - $next)}]
            lassign [waveform::extremes $times $x $reset [expr {$reset + $sample_delay}]] low high
            set x_low [expr {min($x_low, $low)}]
            set x_high [expr {max($x_high, $high)}]
        }
        # out moved by the array current alone, from drawing to feeding
        dict set figures current_shift_${name}_mv [expr {1e3 * ($held(feed) - $held(draw))}]
    }
    return [dict merge [dict create \
        settle_error_mv [expr {abs([waveform::worst $errors])}] \
        x_min_v $x_low \
        x_max_v $x_high] $figures]
}

proc hold::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# wake-ups from power-down, each with its first hold just after ready and a
# second, stretched hold of the same input as its settled reference. A wake-up
# is named by its step: fall when the array plate starts its first hold above
# the sample, rise when below.
proc hold::wakeup {table supply lines} {
    variable sample_delay
    variable settled_delay
    set times [waveform::column $table time]
    set end [lindex $times end]
    set middle [expr {$supply / 2.0}]
    set enable_column [waveform::column $table v(en)]
    set enables [waveform::crossings $times $enable_column $middle rise]
    set sleeps {}
    foreach time [waveform::crossings $times $enable_column $middle fall] {
        if {[llength $enables] > 0 && $time > [lindex $enables 0]} {
            lappend sleeps $time
        }
    }
    set readies [waveform::crossings $times [waveform::column $table v(ready)] $middle rise]
    set edges [hold::edges $table $supply]
    if {[llength $enables] == 0} {
        error "wakeup: en never rises"
    }
    set out [waveform::column $table v(vout)]
    set plate {}
    if {[dict exists $table v(array_plate)]} {
        set plate [waveform::column $table v(array_plate)]
    }

    # vcm settled: its level at the end of the first active stretch, which
    # closes on a track long after the last hold
    set vcm {}
    if {[dict exists $table v(xdut.vcm)]} {
        set vcm [waveform::column $table v(xdut.vcm)]
        set last [expr {[llength $sleeps] > 0 ? [lindex $sleeps 0] - 2e-9 : $end}]
        set vcm_final [waveform::at $times $vcm $last]
    }

    set figures [dict create]
    set readies_us {}
    set errors {}
    set margins {}
    set settled_us {}
    set leads {}
    set vcm_ready {}
    set vcm_reference {}
    foreach enable $enables next [concat [lrange $enables 1 end] $end] {
        set ready {}
        foreach time $readies {
            if {$time > $enable && $time < $next} {
                set ready $time
                break
            }
        }
        if {$ready eq ""} {
            error "wakeup: ready never rises after en at [format %.3f [expr {$enable * 1e6}]] us"
        }
        set holds {}
        foreach edge $edges {
            if {$edge > $ready && $edge < $next} {
                lappend holds $edge
            }
        }
        if {[llength $holds] != 2} {
            error "wakeup: found [llength $holds] holds after ready at [format %.3f [expr {$ready * 1e6}]] us, expected 2"
        }
        lassign $holds first second
        set lead [expr {$first - $ready}]
        if {$lead < 3e-9 || $lead > 7e-9} {
            error "wakeup: first hold begins [format %.2f [expr {$lead * 1e9}]] ns after ready, not 5 ns"
        }

        # the settled read must come before en falls again
        set read [expr {$second + $settled_delay}]
        foreach sleep $sleeps {
            if {$sleep > $enable && $sleep < $read} {
                error "wakeup: en falls before the settled read at [format %.3f [expr {$read * 1e6}]] us"
            }
        }
        if {$read > $end} {
            error "wakeup: record ends before the settled read at [format %.3f [expr {$read * 1e6}]] us"
        }
        set held [waveform::at $times $out [expr {$first + $sample_delay}]]
        set settled [waveform::at $times $out $read]
        set error [expr {1e3 * ($held - $settled)}]

        # each bias line settles within 1% of its level at the settled read
        set latest $enable
        foreach line $lines {
            set values [waveform::column $table $line]
            set final [waveform::at $times $values $read]
            set tolerance [expr {0.01 * abs($final)}]
            if {$tolerance == 0} {
                error "wakeup: bias line $line ends at 0 V"
            }
            set settled_at [waveform::settled $times $values $enable $first $final $tolerance]
            set latest [expr {max($latest, $settled_at)}]
        }

        set step _[expr {[llength $readies_us] + 1}]
        if {$plate ne ""} {
            set start [waveform::at $times $plate $first]
            set step [expr {$start > $held ? "_fall" : "_rise"}]
            if {[dict exists $figures settle${step}_mv]} {
                error "wakeup: two wake-ups step [string range $step 1 end]"
            }
            dict set figures plate${step}_v $start
        }
        dict set figures settle${step}_mv $error
        dict set figures ready${step}_us [expr {1e6 * ($ready - $enable)}]
        if {$vcm ne ""} {
            set at_ready [expr {1e3 * ([waveform::at $times $vcm $ready] - $vcm_final)}]
            set at_reference [expr {1e3 * ([waveform::at $times $vcm $second] - $vcm_final)}]
            dict set figures vcm_ready${step}_mv $at_ready
            dict set figures vcm_reference${step}_mv $at_reference
            lappend vcm_ready $at_ready
            lappend vcm_reference $at_reference
        }
        lappend readies_us [expr {1e6 * ($ready - $enable)}]
        lappend errors $error
        lappend margins [expr {1e6 * ($ready - $latest)}]
        lappend settled_us [expr {1e6 * ($latest - $enable)}]
        lappend leads [expr {1e9 * $lead}]
    }

    set summary [dict create \
        ready_us [tcl::mathfunc::max {*}$readies_us] \
        settle_error_mv [expr {abs([waveform::worst $errors])}] \
        startup_margin_us [tcl::mathfunc::min {*}$margins] \
        bias_settled_us [tcl::mathfunc::max {*}$settled_us] \
        first_edge_ns [waveform::worst $leads]]
    if {$vcm ne ""} {
        dict set summary vcm_ready_mv [expr {abs([waveform::worst $vcm_ready])}]
        dict set summary vcm_reference_mv [expr {abs([waveform::worst $vcm_reference])}]
    }
    return [dict merge $summary $figures]
}

# wake-ups recorded in separate tables, one run each, merged: the summary
# takes the worst of every run and the named figures keep their step
proc hold::wakeups {tables supply lines} {
    set figures [dict create]
    set summaries {}
    foreach table $tables {
        set run [hold::wakeup $table $supply $lines]
        set summary {}
        foreach name {ready_us settle_error_mv startup_margin_us bias_settled_us first_edge_ns vcm_ready_mv vcm_reference_mv} {
            if {[dict exists $run $name]} {
                dict set summary $name [dict get $run $name]
                dict unset run $name
            }
        }
        lappend summaries $summary
        dict for {name value} $run {
            if {[dict exists $figures $name]} {
                error "wakeup: two runs give $name"
            }
            dict set figures $name $value
        }
    }
    set merged [dict create]
    foreach summary $summaries {
        dict for {name value} $summary {
            if {![dict exists $merged $name]} {
                dict set merged $name $value
            } elseif {$name eq "startup_margin_us"} {
                dict set merged $name [expr {min([dict get $merged $name], $value)}]
            } elseif {$name eq "first_edge_ns"} {
                dict set merged $name [waveform::worst [list [dict get $merged $name] $value]]
            } else {
                dict set merged $name [expr {max([dict get $merged $name], $value)}]
            }
        }
    }
    return [dict merge $merged $figures]
}

# mean supply current over whole sampling periods after ready, in total and
# in each block's meter; the meters must add up to the total
proc hold::supply {table supply periods} {
    set times [waveform::column $table time]
    set middle [expr {$supply / 2.0}]
    set ready [lindex [waveform::crossings $times [waveform::column $table v(ready)] $middle rise] 0]
    if {$ready eq ""} {
        error "supply: ready never rises"
    }
    set edges {}
    foreach edge [hold::edges $table $supply] {
        if {$edge > $ready} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $periods + 1} {
        error "supply: [llength $edges] holds after ready, need [expr {$periods + 1}]"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges $periods]
    set current [waveform::mean $times [waveform::column $table i(vmeasure)] $start $stop]
    set figures [dict create active_ua [expr {1e6 * $current}]]

    # block meters
    set metered 0.0
    foreach name [dict keys $table] {
        if {[regexp {^i\(v\.xdut\.vmeter_(\w+)\)$} $name -> block]} {
            set part [waveform::mean $times [waveform::column $table $name] $start $stop]
            dict set figures ${block}_ua [expr {1e6 * $part}]
            set metered [expr {$metered + $part}]
        }
    }
    if {[dict size $figures] == 1} {
        error "supply: the deck saved no block meters"
    }
    if {abs($metered - $current) > 1e-3 * abs($current)} {
        error [format "supply: the block meters add up to %.4g uA, the supply to %.4g uA" \
            [expr {1e6 * $metered}] [expr {1e6 * $current}]]
    }
    return $figures
}

# mean supply current over the last window of a power-down record
proc hold::powerdown {table window} {
    set times [waveform::column $table time]
    set end [lindex $times end]
    set current [waveform::mean $times [waveform::column $table i(vmeasure)] [expr {$end - $window}] $end]
    return [dict create idd_na [expr {1e9 * $current}]]
}

# a sine of the given frequency and amplitude sampled at every hold: the held
# error against the input at each falling edge, resolved into harmonics of
# the input by a discrete Fourier transform over the samples' phases
proc hold::track {table supply frequency amplitude {harmonics 4}} {
    variable sample_delay
    set times [waveform::column $table time]
    set out [waveform::column $table v(vout)]
    set input [waveform::column $table v(vin_source)]
    set edges [hold::edges $table $supply]
    set count [llength $edges]
    if {$count < 2 * $harmonics + 1} {
        error "track: $count holds resolve no more than [expr {($count - 1) / 2}] harmonics"
    }
    set first [lindex $edges 0]
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= $harmonics} {incr k} {
        set real($k) 0.0
        set imaginary($k) 0.0
    }
    foreach edge $edges {
        set error [expr {[waveform::at $times $out [expr {$edge + $sample_delay}]] - [waveform::at $times $input $edge]}]
        set phase [expr {2 * $pi * $frequency * ($edge - $first)}]
        for {set k 0} {$k <= $harmonics} {incr k} {
            set real($k) [expr {$real($k) + $error * cos($k * $phase)}]
            set imaginary($k) [expr {$imaginary($k) - $error * sin($k * $phase)}]
        }
    }
    set figures [dict create track_offset_mv [expr {1e3 * $real(0) / $count}]]
    set spur 0.0
    set order 0
    for {set k 1} {$k <= $harmonics} {incr k} {
        set magnitude [expr {2.0 * hypot($real($k), $imaginary($k)) / $count}]
        dict set figures track_h${k}_mv [expr {1e3 * $magnitude}]
        if {$k > 1 && $magnitude > $spur} {
            set spur $magnitude
            set order $k
        }
    }
    if {$spur <= 0} {
        error "track: no harmonic above zero"
    }
    dict set figures track_sfdr_db [expr {20 * log10($amplitude / $spur)}]
    dict set figures track_spur_mv [expr {1e3 * $spur}]
    dict set figures track_spur_order $order
    return $figures
}
