source [file join $root scripts flow_figures.tcl]

# made-up KLayout report with rules declared and markers listed
proc lyrdb {cell rules markers} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>$cell</top-cell>\n <categories>\n"
    for {set rule 0} {$rule < $rules} {incr rule} {
        append text "  <category>\n   <name>R$rule</name>\n  </category>\n"
    }
    append text " </categories>\n"
    if {$markers < 0} {
        append text " <items/>\n"
    } else {
        append text " <items>\n"
        for {set marker 0} {$marker < $markers} {incr marker} {
            append text "  <item>\n   <category>'R0'</category>\n   <cell>$cell</cell>\n  </item>\n"
        }
        append text " </items>\n"
    }
    return "$text</report-database>\n"
}

set route_log "\[INFO DRT-0199\]   Number of violations = 14.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
set route_report "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\nviolation type: EOL\n\tsrcs: net3\n"

check router_last_count {router_violations $route_log $route_report} 2
check router_clean {router_violations "Number of violations = 0.\n" ""} 0
check_error router_no_count {router_violations "\[INFO DRT-0195\] Start detailed routing.\n" ""} {*no count of violations*}
check_error router_report_short {router_violations $route_log "violation type: Short\n"} {*counts 2 violations and its report lists 1*}

check report_clean {report_markers [lyrdb bleska_sequencer 60 0] bleska_sequencer} 0
check report_empty_items {report_markers [lyrdb bleska_sequencer 60 -1] bleska_sequencer} 0
check report_markers {report_markers [lyrdb bleska_sequencer 60 3] bleska_sequencer} 3
check_error report_other_cell {report_markers [lyrdb nokit 60 0] bleska_sequencer} {*not on bleska_sequencer*}
check_error report_few_rules {report_markers [lyrdb bleska_sequencer 10 0] bleska_sequencer} {*too few rules*}
check_error report_cut {
    report_markers [string range [lyrdb bleska_sequencer 60 2] 0 end-40] bleska_sequencer
} {*no list of items*}

check figure_read {figure "figure slack 0.1239\n" slack} 0.1239 1e-9
check_error figure_missing {figure "worst slack 61.5\n" slack} {*no finite slack*}
check_error figure_infinite {figure "figure slack 1e+30\n" slack} {*no finite slack*}
check_error figure_text {figure "figure slack INF\n" slack} {*no finite slack*}

check_error missing_file {require [file join $root build nokit 6_final.odb]} {*6_final.odb is missing*}

source [file join $root scripts cell_netlist.tcl]
check node_dollar {node {state[0]$_DFF_PN0_}} {state_0__DFF_PN0_}
