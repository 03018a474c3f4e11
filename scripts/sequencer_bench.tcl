# usage: tclsh scripts/sequencer_bench.tcl, in the signoff run environment

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "sequencer_bench: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed (see $log): [lindex [split $message \n] end]"
    }
}

# every name must be printed exactly once, as an integer unless listed as real
proc figures {log names {reals {}}} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] || [string match "unknown: *" $line]} {
            puts $line
        }
    }
    set found {}
    foreach name [concat $names $reals] {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            fail "$log has [expr {[llength $values] / 2}] lines '$name = ...', not one"
        }
        set value [lindex $values 1]
        set kind [expr {$name in $reals ? "double" : "integer"}]
        if {![string is $kind -strict $value]} {
            fail "$log: '$name = $value' is not a number"
        }
        dict set found $name $value
    }
    return $found
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)

if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cell_models [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set rtl [file join $root rtl bleska_sequencer.sv]
set netlist [file join $root build synth bleska_sequencer.v]
set model [file join $root model bleska_model.sv]
set reset_test [file join $root benches sequencer bleska_reset_test.sv]
set testbench [file join $root benches sequencer bleska_sequencer_tb.sv]
foreach source [list $rtl $model $reset_test $testbench \
        [file join $cell_models sg13g2_stdcell.v] [file join $cell_models sg13g2_udp.v]] {
    if {![file readable $source]} {
        fail "$source is missing"
    }
}

# netlist of kit cells, from make synth
if {![file exists $netlist] || [file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is missing or older than $rtl (make synth)"
}

# reset test in Icarus
set reset_names {reset_failures unknown_outputs}
set totals {failures 0 unknown_outputs 0}
foreach {view sources} [list \
        rtl [list $rtl] \
        netlist [list $netlist [file join $cell_models sg13g2_stdcell.v] [file join $cell_models sg13g2_udp.v]]] {
    set image [file join $work reset_$view.vvp]
    run [file join $work reset_${view}_build.log] iverilog -g2012 -o $image $reset_test {*}$sources
    set log [file join $work reset_$view.log]
    run $log vvp -n $image +view=$view
    set found [figures $log $reset_names]
    dict incr totals failures [dict get $found reset_failures]
    dict incr totals unknown_outputs [dict get $found unknown_outputs]
    foreach name $reset_names {
        lappend lines "${view}_$name = [dict get $found $name]"
    }
}

# self-checking bench around the real-number model
set objects [file join $work verilator]
run [file join $work verilator_build.log] verilator --binary --timing -j 1 -Wno-ZERODLY \
    --top-module bleska_sequencer_tb -Mdir $objects $testbench $model $rtl
set log [file join $work bench.log]
run $log [file join $objects Vbleska_sequencer_tb]
set counts {events glitches reenables drops clock_stops ready_rises deadlines_checked holds_checked stopped_clocks}
set checks {late_ready slow_clear ready_while_off early_ready wrong_count held_error unsettled_hold clock_after_ready unchecked}
set names [concat $counts [lmap check $checks {string cat $check _failures}] bench_failures]
set found [figures $log $names {worst_held_error_mv worst_settling_mv}]
set sum 0
foreach check $checks {
    incr sum [dict get $found ${check}_failures]
}
if {$sum != [dict get $found bench_failures]} {
    fail "$log: the failures of the checks add up to $sum, not to bench_failures"
}
dict incr totals failures [dict get $found bench_failures]
dict for {name value} $found {
    lappend lines "$name = $value"
}

foreach line $lines {
    puts $line
}
puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"
