supply: mean current at 1 MS/s after ready, full-scale input steps

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* track high from 0 to 1.9 us, then 1 MHz; the input alternates 0.24 and 0.84 V
vclk_s clk_s_source 0 pulse({vdd} 0 1.9u 200p 200p 499.8n 1u)
vin vin_source 0 pulse(0.24 0.84 1.42u 1n 1n 999n 2u)
* the first hold samples 0.84 V, so the plate starts at the other end
.param plate_start=0.24 plate_release=1.8u
varray array_source 0 pulse(0 {vdd} {1.9u+array_connect} 200p 200p {array_leave-array_connect-200p} 1u)

.control
save v(clk_s) v(ready) i(vmeasure) v(array_plate)
tran 1n 4.0u uic
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(clk_s) v(ready) i(vmeasure) v(array_plate)
.endc
