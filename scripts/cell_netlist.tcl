#!/usr/bin/env tclsh
package require json

proc subckt_ports {text} {
    regsub -all {\n\+} $text " " text
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            dict set ports $name $pins
        }
    }
    return $ports
}

proc node {name} {
    return [string map {[ _ ] {} . _ $ _} $name]
}

# node name of every net bit of module top, ports first, then the shortest alias
proc net_names {design top} {
    if {![dict exists $design modules $top]} {
        error "module $top not found"
    }
    set module [dict get $design modules $top]
    set names [dict create]
    dict for {port info} [dict get $module ports] {
        dict set names [lindex [dict get $info bits] 0] [node $port]
    }
    set netnames [dict get $module netnames]
    set order [lsort -command {apply {{a b} {
        expr {[string length $a] - [string length $b]}
    }}} [lsort -dictionary [dict keys $netnames]]]
    foreach net $order {
        set bits [dict get $netnames $net bits]
        set index 0
        foreach bit $bits {
            if {![dict exists $names $bit]} {
                if {[llength $bits] > 1} {
                    dict set names $bit [node "${net}_$index"]
                } else {
                    dict set names $bit [node $net]
                }
            }
            incr index
        }
    }
    return $names
}

# instance lines of module top, pins in the order of the subcircuits in library
proc cell_lines {design library top} {
    set names [net_names $design $top]
    set module [dict get $design modules $top]

    set lines {}
    dict for {cell info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $library $type]} {
            error "cell $cell: $type has no SPICE subcircuit"
        }
        set connections [dict get $info connections]
        set nodes {}
        foreach pin [dict get $library $type] {
            switch -- $pin {
                VDD {lappend nodes vdd}
                VSS {lappend nodes vss}
                default {
                    if {![dict exists $connections $pin]} {
                        lappend nodes [node "nc_${cell}_$pin"]
                        continue
                    }
                    set bit [lindex [dict get $connections $pin] 0]
                    # yosys numbers nets from 2 and writes constants as "0", "1", "x"
                    if {![string is integer -strict $bit] || $bit < 2} {
                        error "cell $cell pin $pin is tied to constant $bit, which needs a tie cell"
                    }
                    lappend nodes [dict get $names $bit]
                }
            }
        }
        lappend lines "x[string trim [node $cell] _] [join $nodes] $type"
    }
    if {[llength $lines] == 0} {
        error "module $top has no cells"
    }
    return [lsort -dictionary $lines]
}

# total capacitance in farads of every net of a SPEF file, by its net name
proc spef_loads {text} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF)\s*$} $text -> scale unit]} {
        error "SPEF has no *C_UNIT"
    }
    set scale [expr {$scale * [dict get {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6} $unit]}]
    set map [dict create]
    foreach {line key name} [regexp -all -inline -line {^(\*\d+)\s+(\S+)\s*$} $text] {
        dict set map $key $name
    }
    set loads [dict create]
    foreach {line net value} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)} $text] {
        if {[dict exists $map $net]} {
            set net [dict get $map $net]
        } elseif {[string match {\*[0-9]*} $net]} {
            error "SPEF net $net is not in its name map"
        }
        if {![regexp {^\d*\.?\d+([eE][-+]?\d+)?$} $value]} {
            error "SPEF net $net has capacitance '$value'"
        }
        dict set loads [string map {\\ {}} $net] [expr {$value * $scale}]
    }
    if {[dict size $loads] == 0} {
        error "SPEF has no *D_NET"
    }
    return $loads
}

# one grounded capacitor for each net of module top, from the loads of
# spef_loads; every net that a cell pin uses must have its load
proc wire_lines {design top loads} {
    set names [net_names $design $top]
    set netnames [dict get $design modules $top netnames]
    set nodes [dict create]
    dict for {net capacitance} $loads {
        if {[dict exists $netnames $net]} {
            set bit [lindex [dict get $netnames $net bits] 0]
        } elseif {[regexp {^(.*)\[(\d+)\]$} $net -> bus index] && [dict exists $netnames $bus]} {
            set info [dict get $netnames $bus]
            set offset [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
            set bit [lindex [dict get $info bits] [expr {$index - $offset}]]
        } else {
            error "SPEF net $net is not in module $top"
        }
        if {![dict exists $names $bit]} {
            error "SPEF net $net has no node"
        }
        set node [dict get $names $bit]
        if {[dict exists $nodes $node]} {
            error "SPEF nets $net and [dict get $nodes $node net] are both node $node"
        }
        dict set nodes $node [dict create net $net capacitance $capacitance]
    }
    dict for {cell info} [dict get $design modules $top cells] {
        dict for {pin bits} [dict get $info connections] {
            set bit [lindex $bits 0]
            if {[dict exists $names $bit] && ![dict exists $nodes [dict get $names $bit]]} {
                error "net [dict get $names $bit] at $cell pin $pin has no load in the SPEF"
            }
        }
    }
    set lines {}
    foreach node [lsort -dictionary [dict keys $nodes]] {
        lappend lines [format "cwire_%s %s vss %.4e" $node $node [dict get $nodes $node capacitance]]
    }
    return $lines
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv json_path spice_path out_path generator spef_path
    if {$out_path eq ""} {
        puts stderr "usage: cell_netlist.tcl DESIGN.json CELLS.spice OUT.spice ?GENERATOR? ?WIRES.spef?"
        exit 1
    }
    if {$generator eq ""} {
        set generator scripts/synth_sequencer.tcl
    }
    set top bleska_sequencer
    set design [json::json2dict [read_text $json_path]]
    set library [subckt_ports [read_text $spice_path]]
    set ports [lsort [dict keys [dict get $design modules $top ports]]]
    if {$ports ne [lsort {clk en bias_en ready}]} {
        puts stderr "$top has ports $ports, expected clk en bias_en ready"
        exit 1
    }
    set lines [cell_lines $design $library $top]
    set wires {}
    if {$spef_path ne ""} {
        set wires [wire_lines $design $top [spef_loads [read_text $spef_path]]]
    }

    set handle [open $out_path w]
    puts $handle "* $top in kit cells, generated by $generator"
    puts $handle "* and scripts/cell_netlist.tcl; do not edit"
    if {$spef_path ne ""} {
        puts $handle "* wire capacitance of each net from $spef_path, lumped to vss"
    }
    puts $handle ".include $spice_path"
    puts $handle ""
    puts $handle ".subckt $top clk en bias_en ready vdd vss"
    puts $handle [join $lines \n]
    if {[llength $wires] > 0} {
        puts $handle ""
        puts $handle "* wire loads"
        puts $handle [join $wires \n]
    }
    puts $handle ".ends $top"
    close $handle
    if {$spef_path eq ""} {
        puts "wrote $out_path with [llength $lines] cells"
    } else {
        puts "wrote $out_path with [llength $lines] cells and [llength $wires] wire loads"
    }
}
