#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build rtl]
set sources [list \
    [file join $root rtl bleska_sequencer_cosim.sv] \
    [file join $root rtl bleska_sequencer.sv]]
set library [file join $build bleska_sequencer_cosim.so]

file delete -force $build
file mkdir $build
cd $build

# vlnggen names its library after the last source ending in .v and leaves
# ".so" for SystemVerilog sources, so the library is renamed afterwards
if {[catch {exec ngspice vlnggen -- --top-module bleska_sequencer_cosim \
        {*}$sources >& vlnggen.log} message]} {
    puts stderr "vlnggen failed: $message (see $build/vlnggen.log)"
    exit 1
}
if {![file exists .so]} {
    puts stderr "vlnggen wrote no library (see $build/vlnggen.log)"
    exit 1
}
file rename -force .so $library
puts "wrote $library"
