array_start: converter array plate reset to vss before a 0.84 V sample and to vdd before a 0.24 V sample, the array drawing its stated current both ways

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* holds begin at 1.9, 2.9, 3.9, 4.9, 8.45, 9.45, 10.45 and 11.45 us: at each
* level a short hold sets the history, two reset holds follow, and then a
* hold whose plate starts at the sample, stretched to 3 us as the settled
* reference
vclk_s clk_s_source 0 pwl(
+ 0 {vdd} 1.9u {vdd} 1.9002u 0
+ 2.4u 0 2.4002u {vdd} 2.9u {vdd} 2.9002u 0
+ 3.4u 0 3.4002u {vdd} 3.9u {vdd} 3.9002u 0
+ 4.4u 0 4.4002u {vdd} 4.9u {vdd} 4.9002u 0
+ 7.95u 0 7.9502u {vdd} 8.45u {vdd} 8.4502u 0
+ 8.95u 0 8.9502u {vdd} 9.45u {vdd} 9.4502u 0
+ 9.95u 0 9.9502u {vdd} 10.45u {vdd} 10.4502u 0
+ 10.95u 0 10.9502u {vdd} 11.45u {vdd} 11.4502u 0)
varray array_source 0 pwl(0 0
+ {1.9u+array_connect} 0 {1.9u+array_connect+0.2n} {vdd} {1.9u+array_leave} {vdd} {1.9u+array_leave+0.2n} 0
+ {2.9u+array_connect} 0 {2.9u+array_connect+0.2n} {vdd} {2.9u+array_leave} {vdd} {2.9u+array_leave+0.2n} 0
+ {3.9u+array_connect} 0 {3.9u+array_connect+0.2n} {vdd} {3.9u+array_leave} {vdd} {3.9u+array_leave+0.2n} 0
+ {4.9u+array_connect} 0 {4.9u+array_connect+0.2n} {vdd} {4.9u+array_leave} {vdd} {4.9u+array_leave+0.2n} 0
+ {8.45u+array_connect} 0 {8.45u+array_connect+0.2n} {vdd} {8.45u+array_leave} {vdd} {8.45u+array_leave+0.2n} 0
+ {9.45u+array_connect} 0 {9.45u+array_connect+0.2n} {vdd} {9.45u+array_leave} {vdd} {9.45u+array_leave+0.2n} 0
+ {10.45u+array_connect} 0 {10.45u+array_connect+0.2n} {vdd} {10.45u+array_leave} {vdd} {10.45u+array_leave+0.2n} 0
+ {11.45u+array_connect} 0 {11.45u+array_connect+0.2n} {vdd} {11.45u+array_leave} {vdd} {11.45u+array_leave+0.2n} 0)
.param plate_start=0.84 plate_release=1.8u
vin vin_source 0 pwl(0 0.84 7.97u 0.84 7.971u 0.24)

* plate reset in track, as a converter resets it
vreset_low reset_low_source 0 pwl(0 0 2.5u 0 2.5002u {vdd} 2.8u {vdd} 2.8002u 0
+ 3.5u 0 3.5002u {vdd} 3.8u {vdd} 3.8002u 0)
vreset_high reset_high_source 0 pwl(0 {vdd} 9.05u {vdd} 9.0502u 0 9.35u 0 9.3502u {vdd}
+ 10.05u {vdd} 10.0502u 0 10.35u 0 10.3502u {vdd})
xdrive_reset_low reset_low_source reset_low vdd_bench 0 bleska_buffer
xdrive_reset_high reset_high_source reset_high vdd_bench 0 bleska_buffer
xreset_low array_plate reset_low 0 0 sg13_lv_nmos w=4u l=0.13u
xreset_high array_plate reset_high vdd_bench vdd_bench sg13_lv_pmos w=8u l=0.13u

* the array's own current while connected, at the pin table's limit: drawn
* from vout in the first reset hold at each level and fed into it in the
* second, none in the reference holds
.param array_current=2n
varray_current current_sign 0 pwl(0 0 2.5u 0 2.5002u 1 3.5u 1 3.5002u -1 4.5u -1 4.5002u 0
+ 9.05u 0 9.0502u 1 10.05u 1 10.0502u -1 11.05u -1 11.0502u 0)
barray_current array_plate 0 i={array_current}*v(current_sign)*v(array_on)/v(vdd_bench)

.control
save v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
tran 1n 14.46u uic
set wr_singlescale
set wr_vecnames
wrdata array_start.txt v(clk_s) v(vout) v(vin_source) v(xdut.x) v(array_plate)
.endc
