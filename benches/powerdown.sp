powerdown: en low, clocks stopped, sequencer as its routed netlist of kit cells

.include $ROOT/benches/include/fixture.spice
.include $ROOT/build/flow/bleska_sequencer.spice

ven en_source 0 0
vclk_c clk_c_source 0 0
vclk_s clk_s_source 0 0
varray array_source 0 0
vin vin_source 0 0.54
.param plate_start=0.54 plate_release=10n

.control
save i(vmeasure)
tran 2n 3u uic
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt i(vmeasure)
.endc
