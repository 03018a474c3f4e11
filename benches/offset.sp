offset: one sample of 0.54 V, en high from the start

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)
vin vin_source 0 0.54

* one hold, after ready
vclk_s clk_s_source 0 pwl(0 {vdd} 1.9u {vdd} 1.9002u 0)
varray array_source 0 pwl(0 0
+ {1.9u+array_connect} 0 {1.9u+array_connect+0.2n} {vdd} {1.9u+array_leave} {vdd} {1.9u+array_leave+0.2n} 0)
.param plate_start=0.54 plate_release=1.8u

.control
save v(clk_s) v(vout) v(vin_source) v(array_plate)
tran 1n 2.35u uic
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk_s) v(vout) v(vin_source) v(array_plate)
.endc
