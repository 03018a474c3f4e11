#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build flow]
set results [file join $build results]
set top bleska_sequencer

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path count} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# run a command with its output in log, and stop the flow if it fails
proc step {name log args} {
    if {[catch {exec {*}$args >& $log}]} {
        puts stderr [tail $log 30]
        fail "$name failed; see $log"
    }
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow scripts"
}
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
file delete -force $build
file mkdir $build

# stock flow
step "the stock flow" [file join $build flow.log] \
    make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$build LOG_DIR=[file join $build logs] OBJECTS_DIR=[file join $build objects] \
    REPORTS_DIR=[file join $build reports] RESULTS_DIR=$results finish
foreach name {6_final.odb 6_final.gds 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the stock flow wrote no $name"
    }
}

# routed netlist with fill
# The flow's own 6_final.v leaves out the fill cells, so the netlist is
# written again from the final database.
set verilog [file join $build $top.v]
set script [file join $build write_netlist.tcl]
write_text $script [string map [list @odb [file join $results 6_final.odb] @verilog $verilog] {
read_db @odb
write_verilog @verilog
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
        incr fill
    }
}
puts "fill cells $fill"
}]
set log [file join $build write_netlist.log]
step "write_verilog" $log openroad -no_init -threads 1 -exit $script
if {![regexp -line {^fill cells (\d+)$} [tail $log 5] -> fill] || $fill == 0} {
    fail "the final database holds no fill cells; see build/flow/write_netlist.log"
}
set json [file join $build $top.json]
step "reading the routed netlist" [file join $build yosys.log] \
    yosys -q -p "read_liberty -lib [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib];\
    read_verilog $verilog; hierarchy -top $top; write_json $json"
step "cell_netlist.tcl" [file join $build cell_netlist.log] \
    tclsh [file join $root scripts cell_netlist.tcl] $json \
    [file join $cells spice sg13g2_stdcell.spice] [file join $build $top.spice] flow/run.tcl \
    [file join $results 6_final.spef]
set handle [open [file join $build $top.spice]]
set typed [regexp -all -line {\msg13g2_fill_\d+$} [read $handle]]
close $handle
if {$typed != $fill} {
    fail "the routed netlist holds $typed of the $fill fill cells"
}
puts [tail [file join $build cell_netlist.log] 1]
