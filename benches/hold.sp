hold: 0.6 V steps up and down, then 0.54 V, with stretched reference holds, then a 13-level transfer

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* falling edges begin holds at 1.9, 2.9, 3.9, 7.45, 8.45 and 12.0 us;
* the third, fifth and sixth holds are stretched to 3 us as settled references.
* From 15.5 us, 13 holds at 1 MS/s take 0.24 to 0.84 V in 50 mV steps in an
* order that jumps, so that each plate starts far from its sample
vclk_s clk_s_source 0 pwl(
+ 0 {vdd} 1.9u {vdd} 1.9002u 0
+ 2.4u 0 2.4002u {vdd} 2.9u {vdd} 2.9002u 0
+ 3.4u 0 3.4002u {vdd} 3.9u {vdd} 3.9002u 0
+ 6.95u 0 6.9502u {vdd} 7.45u {vdd} 7.4502u 0
+ 7.95u 0 7.9502u {vdd} 8.45u {vdd} 8.4502u 0
+ 11.5u 0 11.5002u {vdd} 12.0u {vdd} 12.0002u 0
+ 15.0u 0 15.0002u {vdd} 15.5u {vdd} 15.5002u 0
+ 16.0u 0 16.0002u {vdd} 16.5u {vdd} 16.5002u 0
+ 17.0u 0 17.0002u {vdd} 17.5u {vdd} 17.5002u 0
+ 18.0u 0 18.0002u {vdd} 18.5u {vdd} 18.5002u 0
+ 19.0u 0 19.0002u {vdd} 19.5u {vdd} 19.5002u 0
+ 20.0u 0 20.0002u {vdd} 20.5u {vdd} 20.5002u 0
+ 21.0u 0 21.0002u {vdd} 21.5u {vdd} 21.5002u 0
+ 22.0u 0 22.0002u {vdd} 22.5u {vdd} 22.5002u 0
+ 23.0u 0 23.0002u {vdd} 23.5u {vdd} 23.5002u 0
+ 24.0u 0 24.0002u {vdd} 24.5u {vdd} 24.5002u 0
+ 25.0u 0 25.0002u {vdd} 25.5u {vdd} 25.5002u 0
+ 26.0u 0 26.0002u {vdd} 26.5u {vdd} 26.5002u 0
+ 27.0u 0 27.0002u {vdd} 27.5u {vdd} 27.5002u 0)

* the array follows every hold; its plate starts the first at the first input
varray array_source 0 pwl(0 0
+ {1.9u+array_connect} 0 {1.9u+array_connect+0.2n} {vdd} {1.9u+array_leave} {vdd} {1.9u+array_leave+0.2n} 0
+ {2.9u+array_connect} 0 {2.9u+array_connect+0.2n} {vdd} {2.9u+array_leave} {vdd} {2.9u+array_leave+0.2n} 0
+ {3.9u+array_connect} 0 {3.9u+array_connect+0.2n} {vdd} {3.9u+array_leave} {vdd} {3.9u+array_leave+0.2n} 0
+ {7.45u+array_connect} 0 {7.45u+array_connect+0.2n} {vdd} {7.45u+array_leave} {vdd} {7.45u+array_leave+0.2n} 0
+ {8.45u+array_connect} 0 {8.45u+array_connect+0.2n} {vdd} {8.45u+array_leave} {vdd} {8.45u+array_leave+0.2n} 0
+ {12.0u+array_connect} 0 {12.0u+array_connect+0.2n} {vdd} {12.0u+array_leave} {vdd} {12.0u+array_leave+0.2n} 0
+ {15.5u+array_connect} 0 {15.5u+array_connect+0.2n} {vdd} {15.5u+array_leave} {vdd} {15.5u+array_leave+0.2n} 0
+ {16.5u+array_connect} 0 {16.5u+array_connect+0.2n} {vdd} {16.5u+array_leave} {vdd} {16.5u+array_leave+0.2n} 0
+ {17.5u+array_connect} 0 {17.5u+array_connect+0.2n} {vdd} {17.5u+array_leave} {vdd} {17.5u+array_leave+0.2n} 0
+ {18.5u+array_connect} 0 {18.5u+array_connect+0.2n} {vdd} {18.5u+array_leave} {vdd} {18.5u+array_leave+0.2n} 0
+ {19.5u+array_connect} 0 {19.5u+array_connect+0.2n} {vdd} {19.5u+array_leave} {vdd} {19.5u+array_leave+0.2n} 0
+ {20.5u+array_connect} 0 {20.5u+array_connect+0.2n} {vdd} {20.5u+array_leave} {vdd} {20.5u+array_leave+0.2n} 0
+ {21.5u+array_connect} 0 {21.5u+array_connect+0.2n} {vdd} {21.5u+array_leave} {vdd} {21.5u+array_leave+0.2n} 0
+ {22.5u+array_connect} 0 {22.5u+array_connect+0.2n} {vdd} {22.5u+array_leave} {vdd} {22.5u+array_leave+0.2n} 0
+ {23.5u+array_connect} 0 {23.5u+array_connect+0.2n} {vdd} {23.5u+array_leave} {vdd} {23.5u+array_leave+0.2n} 0
+ {24.5u+array_connect} 0 {24.5u+array_connect+0.2n} {vdd} {24.5u+array_leave} {vdd} {24.5u+array_leave+0.2n} 0
+ {25.5u+array_connect} 0 {25.5u+array_connect+0.2n} {vdd} {25.5u+array_leave} {vdd} {25.5u+array_leave+0.2n} 0
+ {26.5u+array_connect} 0 {26.5u+array_connect+0.2n} {vdd} {26.5u+array_leave} {vdd} {26.5u+array_leave+0.2n} 0
+ {27.5u+array_connect} 0 {27.5u+array_connect+0.2n} {vdd} {27.5u+array_leave} {vdd} {27.5u+array_leave+0.2n} 0)
.param plate_start=0.24 plate_release=1.8u

vin vin_source 0 pwl(0 0.24 2.42u 0.24 2.421u 0.84 6.97u 0.84 6.971u 0.24 11.52u 0.24 11.521u 0.54
+ 16.02u 0.54 16.021u 0.24
+ 17.02u 0.24 17.021u 0.84
+ 18.02u 0.84 18.021u 0.39
+ 19.02u 0.39 19.021u 0.69
+ 20.02u 0.69 20.021u 0.29
+ 21.02u 0.29 21.021u 0.79
+ 22.02u 0.79 22.021u 0.44
+ 23.02u 0.44 23.021u 0.64
+ 24.02u 0.64 24.021u 0.34
+ 25.02u 0.34 25.021u 0.74
+ 26.02u 0.74 26.021u 0.49
+ 27.02u 0.49 27.021u 0.59)

.control
save v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
tran 1n 28.01u uic
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
.endc
