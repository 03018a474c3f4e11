model agreement: the whole circuit on the 0.6 V steps that the model runs

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* holds at 1.9, 2.9 and 3.9 us: the first after ready, then a step up and a step down
vclk_s clk_s_source 0 pwl(
+ 0 {vdd} 1.9u {vdd} 1.9002u 0
+ 2.4u 0 2.4002u {vdd} 2.9u {vdd} 2.9002u 0
+ 3.4u 0 3.4002u {vdd} 3.9u {vdd} 3.9002u 0)
vin vin_source 0 pwl(0 0.24 2.42u 0.24 2.4202u 0.84 3.42u 0.84 3.4202u 0.24)

* the array follows every hold; its plate starts the first at the first input
varray array_source 0 pwl(0 0
+ {1.9u+array_connect} 0 {1.9u+array_connect+0.2n} {vdd} {1.9u+array_leave} {vdd} {1.9u+array_leave+0.2n} 0
+ {2.9u+array_connect} 0 {2.9u+array_connect+0.2n} {vdd} {2.9u+array_leave} {vdd} {2.9u+array_leave+0.2n} 0
+ {3.9u+array_connect} 0 {3.9u+array_connect+0.2n} {vdd} {3.9u+array_leave} {vdd} {3.9u+array_leave+0.2n} 0)
.param plate_start=0.24 plate_release=1.8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_s) v(vout) v(vin_source) v(array_plate)
tran 1n 4.35u uic
wrdata steps.txt v(clk_s) v(vout) v(vin_source) v(array_plate)
.endc
.end
