hold: 0.6 V steps up and down, then 0.54 V, with stretched reference holds

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* falling edges begin holds at 1.9, 2.9, 3.9, 7.45, 8.45 and 12.0 us;
* the third, fifth and sixth holds are stretched to 3 us as settled references
vclk_s clk_s_source 0 pwl(
+ 0 {vdd} 1.9u {vdd} 1.9002u 0
+ 2.4u 0 2.4002u {vdd} 2.9u {vdd} 2.9002u 0
+ 3.4u 0 3.4002u {vdd} 3.9u {vdd} 3.9002u 0
+ 6.95u 0 6.9502u {vdd} 7.45u {vdd} 7.4502u 0
+ 7.95u 0 7.9502u {vdd} 8.45u {vdd} 8.4502u 0
+ 11.5u 0 11.5002u {vdd} 12.0u {vdd} 12.0002u 0)

* the array follows every hold; its plate starts the first at the first input
varray array_source 0 pwl(0 0
+ {1.9u+array_connect} 0 {1.9u+array_connect+0.2n} {vdd} {1.9u+array_leave} {vdd} {1.9u+array_leave+0.2n} 0
+ {2.9u+array_connect} 0 {2.9u+array_connect+0.2n} {vdd} {2.9u+array_leave} {vdd} {2.9u+array_leave+0.2n} 0
+ {3.9u+array_connect} 0 {3.9u+array_connect+0.2n} {vdd} {3.9u+array_leave} {vdd} {3.9u+array_leave+0.2n} 0
+ {7.45u+array_connect} 0 {7.45u+array_connect+0.2n} {vdd} {7.45u+array_leave} {vdd} {7.45u+array_leave+0.2n} 0
+ {8.45u+array_connect} 0 {8.45u+array_connect+0.2n} {vdd} {8.45u+array_leave} {vdd} {8.45u+array_leave+0.2n} 0
+ {12.0u+array_connect} 0 {12.0u+array_connect+0.2n} {vdd} {12.0u+array_leave} {vdd} {12.0u+array_leave+0.2n} 0)
.param plate_start=0.24 plate_release=1.8u

vin vin_source 0 pwl(0 0.24 2.42u 0.24 2.421u 0.84 6.97u 0.84 6.971u 0.24 11.52u 0.24 11.521u 0.54)

.control
save v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
tran 1n 15.01u uic
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
.endc
