source [file join $root scripts cell_netlist.tcl]

set library [subckt_ports ".subckt cell_a Y A B VDD VSS
* comment
.SUBCKT cell_b Q
+ CLK D VDD VSS w=1u
.ends"]

proc design {cells} {
    return [dict create modules [dict create top [dict create \
        ports [dict create a {direction input bits 2} y {direction output bits 3}] \
        netnames [dict create a {bits 2} y {bits 3} n5 {bits 5} bus {bits {6 7}} long_alias {bits 5}] \
        cells $cells]]]
}

check ports_in_order {dict get $library cell_a} {Y A B VDD VSS}
check ports_continued {dict get $library cell_b} {Q CLK D VDD VSS}

check pins_by_name {
    join [cell_lines [design {u1 {type cell_a connections {B 2 A 5 Y 3}}}] $library top]
} {xu1 y n5 a vdd vss cell_a}
check pins_swapped {
    join [cell_lines [design {u1 {type cell_a connections {B 5 A 2 Y 3}}}] $library top]
} {xu1 y a n5 vdd vss cell_a}
check bus_bits {
    join [cell_lines [design {u1 {type cell_a connections {A 7 B 6 Y 3}}}] $library top]
} {xu1 y bus_1 bus_0 vdd vss cell_a}
check open_pin {
    join [cell_lines [design {u2 {type cell_b connections {CLK 2 Q 3}}}] $library top]
} {xu2 y a nc_u2_D vdd vss cell_b}
check sorted {
    llength [cell_lines [design {u10 {type cell_a connections {A 2 B 2 Y 3}}
        u2 {type cell_a connections {A 2 B 2 Y 3}}}] $library top]
} 2

check_error unknown_cell {
    cell_lines [design {u1 {type cell_c connections {A 2}}}] $library top
} {*cell_c has no SPICE subcircuit*}
check_error constant_pin {
    cell_lines [design {u1 {type cell_a connections {A 2 B 1 Y 3}}}] $library top
} {*tied to constant 1*}
check_error undefined_pin {
    cell_lines [design {u1 {type cell_a connections {A 2 B x Y 3}}}] $library top
} {*tied to constant x*}
check_error no_cells {cell_lines [design {}] $library top} {*has no cells*}
check_error wrong_top {cell_lines [design {}] $library other} {*module other not found*}
check_error garbled_json {
    json::json2dict [string range {{"modules": {"top": {}}}} 0 14]
} {unexpected token*}

# wire loads from a SPEF file
set spef [read_text [file join $root tests cases sequencer_wires.spef]]
set wired {u1 {type cell_a connections {A 2 B 5 Y 3 C 7}}}

check spef_name_map {dict get [spef_loads $spef] bus\[1\]} 3e-15 1e-21
check spef_femtofarads {
    dict get [spef_loads [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $spef]] a
} 1.25e-18 1e-24
check wire_lines {
    join [wire_lines [design $wired] top [spef_loads $spef]] \n
} "cwire_a a vss 1.2500e-15\ncwire_bus_1 bus_1 vss 3.0000e-15\ncwire_n5 n5 vss 5.0000e-16\ncwire_y y vss 2.0000e-15"

check_error spef_unmapped {spef_loads [string map {"*4 bus" "*9 bus"} $spef]} {*net \*4 is not in its name map*}
check_error spef_no_unit {spef_loads [string map {"*C_UNIT 1 PF" ""} $spef]} {*no \*C_UNIT*}
check_error spef_bad_value {spef_loads [string map {"*D_NET *3 0.0005" "*D_NET *3 -nan"} $spef]} {*capacitance '-nan'*}
check_error spef_no_nets {spef_loads "*C_UNIT 1 PF\n"} {*no \*D_NET*}
check_error wire_other_net {
    wire_lines [design $wired] top [spef_loads [string map {"*1 a" "*1 ghost"} $spef]]
} {*SPEF net ghost is not in module top*}
check_error wire_missing_net {
    wire_lines [design {u1 {type cell_a connections {A 2 B 5 Y 3 C 6}}}] top [spef_loads $spef]
} {*net bus_0 at u1 pin C has no load in the SPEF*}
