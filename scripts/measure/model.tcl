# parameters of the real-number model from the block runs, and the model's
# figures from its held samples

source [file join [file dirname [info script]] waveform.tcl]
package require math::fourier

namespace eval model {
    # levels of the switch bench, 0.24 to 0.84 V
    variable switch_levels {0p24 0p34 0p44 0p54 0p64 0p74 0p84}

    # levels of the hold path's transfer, as the model's held_error indices
    variable transfer_levels {0.24 0.29 0.34 0.39 0.44 0.49 0.54 0.59 0.64 0.69 0.74 0.79 0.84}
}

# "name = number" lines of a run log
proc model::printed {text} {
    return [waveform::figures $text "model: run log"]
}

proc model::need {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: $where printed no $name"
        }
    }
}

proc model::switch_parameters {figures} {
    variable switch_levels
    set parameters [dict create]
    set index 0
    foreach level $switch_levels {
        model::need $figures ron_${level}_ohm switch
        dict set parameters ron$index [dict get $figures ron_${level}_ohm]
        incr index
    }
    return $parameters
}

# idle output-branch current where source and sink balance, and the largest
# net output current each way; A follows from I = 2 I_branch/(1 - A)
proc model::current_parameters {table} {
    set names [dict keys $table]
    set source [waveform::column $table source]
    set sink [waveform::column $table sink]
    set difference {}
    foreach up $source down $sink {
        lappend difference [expr {$up - $down}]
    }
    set scale [waveform::column $table [lindex $names 0]]
    set crossings [concat [waveform::crossings $scale $difference 0 rise] [waveform::crossings $scale $difference 0 fall]]
    if {[llength $crossings] != 1} {
        error "model: source and sink balance [llength $crossings] times, expected once"
    }
    set branch [waveform::at $scale $source [lindex $crossings 0]]
    set rise [tcl::mathfunc::max {*}$difference]
    set fall [expr {-[tcl::mathfunc::min {*}$difference]}]
    if {$branch <= 0 || $rise <= 2 * $branch || $fall <= 2 * $branch} {
        error "model: output currents out of range (branch $branch, rise $rise, fall $fall)"
    }
    return [dict create i_branch $branch \
        a_rise [expr {1.0 - 2.0 * $branch / $rise}] \
        a_fall [expr {1.0 - 2.0 * $branch / $fall}] \
        i_rise $rise i_fall $fall]
}

# build-up of the boosted output current after a full step of x: the time
# from the step to 63% of the way from 2 I_branch to the final current
proc model::boost_parameters {table branch {step_at 10.2e-9}} {
    set times [waveform::column $table time]
    set parameters [dict create]
    foreach direction {rising falling} name {t_boost_rise t_boost_fall} {
        set current [lmap value [waveform::column $table $direction] {expr {abs($value)}}]
        set start [expr {2.0 * $branch}]
        set final [lindex $current end]
        if {$final <= 2.0 * $start} {
            error "model: the $direction step ends at [expr {$final * 1e6}] uA, no boost above 2 I_branch"
        }
        set level [expr {$start + (1.0 - exp(-1.0)) * ($final - $start)}]
        set crossings [waveform::crossings $times $current $level rise]
        if {[llength $crossings] == 0} {
            error "model: the $direction current never reaches 63% of its boost"
        }
        dict set parameters $name [expr {[lindex $crossings 0] - $step_at}]
    }
    return $parameters
}

# x against the track current: level at zero and a cubic fit of the rest
proc model::track_parameters {table} {
    set names [dict keys $table]
    set current [waveform::column $table [lindex $names 0]]
    set level [waveform::column $table xlevel]
    if {[lindex $current 0] > -4e-6 + 1e-12 || [lindex $current end] < 4e-6 - 1e-12} {
        error "model: the track sweep does not span -4 to 4 uA"
    }
    set zero [waveform::at $current $level 0.0]
    set parameters [dict create x_track $zero]
    for {set point 0} {$point < 17} {incr point} {
        set shift [expr {[waveform::at $current $level [expr {($point - 8) * 0.5e-6}]] - $zero}]
        dict set parameters x_shift$point $shift
    }
    return $parameters
}

# settled held error at the 13 transfer levels, and the bias settling constant,
# from the last time that ibias or vcm lay 1% off
proc model::hold_path_parameters {table supply} {
    set times [waveform::column $table time]
    set clock [waveform::column $table v(clk)]
    set input [waveform::column $table v(vin_source)]
    set out [waveform::column $table v(out)]
    set bias [waveform::column $table bias]
    set edges [waveform::crossings $times $clock [expr {$supply / 2.0}] fall]
    set count [expr {[llength $model::transfer_levels] + 1}]
    if {[llength $edges] != $count} {
        error "model: hold path shows [llength $edges] holds, expected $count"
    }
    # the transfer holds after the first, each read at its end and filed
    # under its level's index from 0.24 V up
    set parameters [dict create]
    foreach edge [lrange $edges 1 end] {
        set level [waveform::at $times $input $edge]
        set index [lsearch -real -sorted $model::transfer_levels [format %.2f $level]]
        if {$index < 0 || abs($level - [lindex $model::transfer_levels $index]) > 1e-3} {
            error "model: hold path samples $level V, not a transfer level"
        }
        if {[dict exists $parameters held_error$index]} {
            error "model: hold path samples [lindex $model::transfer_levels $index] V twice"
        }
        set held [waveform::at $times $out [expr {$edge + 980e-9}]]
        dict set parameters held_error$index [expr {$held - $level}]
    }
    # bias current and vcm within 1% of their levels just before the first hold
    set first [lindex $edges 0]
    set last 0.0
    foreach line [list $bias [waveform::column $table v(vcm)]] {
        set final [expr {abs([waveform::at $times $line [expr {$first - 20e-9}]])}]
        foreach t $times value $line {
            if {$t >= $first - 20e-9} break
            if {abs(abs($value) - $final) > 0.01 * $final && $t > $last} {
                set last $t
            }
        }
    }
    if {$last <= 0} {
        error "model: bias never left 1% of its level"
    }
    dict set parameters t_bias [expr {$last / log(100.0)}]
    return $parameters
}

# held values 400 ns into each hold of a whole-circuit run
proc model::transistor_holds {table supply} {
    set times [waveform::column $table time]
    set out [waveform::column $table v(vout)]
    set held {}
    foreach edge [waveform::crossings $times [waveform::column $table v(clk_s)] [expr {$supply / 2.0}] fall] {
        lappend held [waveform::at $times $out [expr {$edge + 400e-9}]]
    }
    return $held
}

# rows of a text file of the model bench, each of count numbers
proc model::read_numbers {path count} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            close $channel
            error "model: $path: unparsed line '$line'"
        }
        foreach field $fields {
            if {![waveform::finite $field]} {
                close $channel
                error "model: $path: '$field' is no finite number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {![llength $rows]} {
        error "model: $path holds no rows"
    }
    return $rows
}

# held samples that the model bench writes: time in ns, input, held value,
# and the model's settled value
proc model::read_held {path} {
    return [model::read_numbers $path 4]
}

# spur-free range of a coherent record, power of two long, in dB
proc model::sfdr_db {values} {
    set count [llength $values]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "model: a record of $count samples is no power of two"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set centred {}
    foreach value $values {
        lappend centred [expr {$value - $mean}]
    }
    set spectrum [math::fourier::dft $centred]
    set powers {}
    foreach bin [lrange $spectrum 1 [expr {$count / 2}]] {
        lassign $bin real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    set peak [tcl::mathfunc::max {*}$powers]
    set carrier [lsearch -exact $powers $peak]
    set spur 0.0
    set index 0
    foreach power $powers {
        if {$index != $carrier && $power > $spur} {
            set spur $power
        }
        incr index
    }
    if {$spur <= 0} {
        error "model: the record has no spur to compare"
    }
    return [list [expr {10.0 * log10($peak / $spur)}] $powers]
}
