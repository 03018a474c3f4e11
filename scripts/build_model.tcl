# the real-number model and its bench, verilated into build/model

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build model]
set sources [list \
    [file join $root benches model bleska_model_tb.sv] \
    [file join $root model bleska_model.sv] \
    [file join $root rtl bleska_sequencer.sv]]

file delete -force $build
file mkdir $build

# ZERODLY: the bench's last track has no delay after it
if {[catch {exec verilator --binary --timing -Wno-ZERODLY \
        --top-module bleska_model_tb -Mdir [file join $build obj] -o [file join $build bleska_model_tb] \
        {*}$sources >& [file join $build verilator.log]} message]} {
    puts stderr "verilator failed: $message (see [file join $build verilator.log])"
    exit 1
}
puts "wrote [file join $build bleska_model_tb]"
