#!/usr/bin/env tclsh
set top bleska_sequencer

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc require {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

# a line "figure NAME VALUE" that an openroad session printed
proc figure {text name} {
    if {![regexp -line "^figure $name (\\S+)\$" $text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
        error "openroad gave no finite $name"
    }
    return $value
}

# the detailed router's last count, which its report must list entry by entry
proc router_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "the detailed router's log gives no count of violations"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the detailed router counts $count violations and its report lists $listed"
    }
    return $count
}

# markers in a KLayout report database on cell top
proc report_markers {text top} {
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> cell] || $cell ne $top} {
        error "the report is not on $top"
    }
    if {[regexp -all {<category>\s*<name>} $text] < 50} {
        error "the report declares too few rules for the kit's deck"
    }
    if {[regexp {<items/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "the report has no list of items"
    }
    return [regexp -all {<item>} $items]
}

# one openroad session with the given variables set; its log is returned
proc openroad {work name values script} {
    set path [file join $work $name.tcl]
    set log [file join $work $name.log]
    set lines {}
    dict for {variable value} $values {
        lappend lines [list set $variable $value]
    }
    write_text $path "[join $lines \n]\n$script"
    if {[catch {exec openroad -no_init -threads 1 -exit $path >& $log}]} {
        error "openroad stopped in $name.tcl; see $log"
    }
    return [read_text $log]
}

proc kit_deck {work name deck mode finished gds top} {
    set report [file join $work $name.lyrdb]
    set log [file join $work $name.log]
    file delete $report
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd topcell=$top -rd report=$report \
            -rd log=[file join $work ${name}_deck.log] -rd threads=1 -rd run_mode=$mode >& $log}]} {
        error "klayout stopped on [file tail $deck]; see $log"
    }
    if {![regexp $finished [read_text $log]] || ![file exists $report]} {
        error "[file tail $deck] did not run to its end; see $log"
    }
    if {[catch {report_markers [read_text $report] $top} count]} {
        error "$report: $count"
    }
    return $count
}

proc figures {root work} {
    global top
    set build [file join $root build flow]
    foreach variable {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set drc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
    set odb [require [file join $build results 6_final.odb]]
    set gds [require [file join $build results 6_final.gds]]
    set sdc [require [file join $root flow constraint.sdc]]
    set rules [require [file join $platform rcx_patterns.rules]]
    set router_log [require [file join $build logs 5_2_route.log]]
    set router_report [require [file join $build reports 5_route_drc.rpt]]
    set liberty(max) [require [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]]
    set liberty(min) [require [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

    # slack
    # Each corner is timed in a session of its own, because a second corner
    # in one session mixes the clock latencies.
    foreach {kind name} {max setup_slack_ns min hold_slack_ns} {
        set values [dict create liberty $liberty($kind) odb $odb sdc $sdc rules $rules \
            spef [file join $work $kind.spef] kind $kind]
        set text [openroad $work $name $values {
read_liberty $liberty
read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked parts"
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $spef
read_spef $spef
report_parasitic_annotation

report_checks -path_delay $kind -format full_clock_expanded -digits 4
puts "figure slack [worst_slack -$kind]"
}]
        if {![regexp -line {^Found 0 unannotated drivers\.$} $text]
                || ![regexp -line {^Found 0 partially unannotated drivers\.$} $text]} {
            error "some nets have no extracted parasitics; see [file join $work $name.log]"
        }
        dict set result $name [figure $text slack]
    }

    # routed layout
    set text [openroad $work layout [dict create odb $odb report [file join $work antennas.rpt]] {
read_db $odb
if {![grt::have_routes] || ![design_is_routed]} {
    error "the final database is not routed"
}
puts "figure antennas [check_antennas -report_file $report]"

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts "figure $name [expr {double([$box dx]) * [$box dy] / $micron / $micron}]"
}
set cells 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
}
puts "figure cells $cells"
}]
    set antennas [figure $text antennas]
    set router [router_violations [read_text $router_log] [read_text $router_report]]

    # kit decks
    # The extra rules run in a fifth of the time in flat mode.
    set markers [expr {
        [kit_deck $work drc_main [file join $drc ihp-sg13g2.drc] deep {tables 'main' completed} $gds $top]
        + [kit_deck $work drc_extra [file join $drc rule_decks sg13g2_maximal.drc] flat {maximum ruleSet completed} $gds $top]
    }]

    dict set result violations [expr {$router + $antennas + $markers}]
    dict set result router_violations $router
    dict set result antenna_violations $antennas
    dict set result drc_markers $markers
    dict set result area_um2 [figure $text die]
    dict set result core_area_um2 [figure $text core]
    dict set result cell_area_um2 [figure $text cells]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build flow figures]
    }
    file mkdir $work
    if {[catch {figures $root $work} result]} {
        puts stderr "flow_figures: $result"
        exit 1
    }
    dict for {name value} $result {
        if {[string match *slack* $name]} {
            puts [format "%s = %.4f" $name $value]
        } elseif {[string match *area* $name]} {
            puts [format "%s = %.2f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}
