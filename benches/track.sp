track: a 490 kHz full-scale sine sampled at twelve phases

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* the sine crosses 0.54 V rising at the first hold, at 1.9 us
vin vin_source 0 sin(0.54 0.3 490k 0 0 24.84)

* holds every 7/12 of the input period, so that the twelve samples fall
* 30 degrees apart on the sine
vclk_s clk_s_source 0 pwl(0 {vdd} 1.9000u {vdd} 1.9002u 0
+ 2.4000u 0 2.4002u {vdd} 3.0905u {vdd} 3.0907u 0
+ 3.5905u 0 3.5907u {vdd} 4.2810u {vdd} 4.2812u 0
+ 4.7810u 0 4.7812u {vdd} 5.4714u {vdd} 5.4716u 0
+ 5.9714u 0 5.9716u {vdd} 6.6619u {vdd} 6.6621u 0
+ 7.1619u 0 7.1621u {vdd} 7.8524u {vdd} 7.8526u 0
+ 8.3524u 0 8.3526u {vdd} 9.0429u {vdd} 9.0431u 0
+ 9.5429u 0 9.5431u {vdd} 10.2333u {vdd} 10.2335u 0
+ 10.7333u 0 10.7335u {vdd} 11.4238u {vdd} 11.4240u 0
+ 11.9238u 0 11.9240u {vdd} 12.6143u {vdd} 12.6145u 0
+ 13.1143u 0 13.1145u {vdd} 13.8048u {vdd} 13.8050u 0
+ 14.3048u 0 14.3050u {vdd} 14.9952u {vdd} 14.9954u 0
+ 15.4952u 0 15.4954u {vdd})
varray array_source 0 pwl(0 0
+ {1.9000u+array_connect} 0 {1.9000u+array_connect+0.2n} {vdd} {1.9000u+array_leave} {vdd} {1.9000u+array_leave+0.2n} 0
+ {3.0905u+array_connect} 0 {3.0905u+array_connect+0.2n} {vdd} {3.0905u+array_leave} {vdd} {3.0905u+array_leave+0.2n} 0
+ {4.2810u+array_connect} 0 {4.2810u+array_connect+0.2n} {vdd} {4.2810u+array_leave} {vdd} {4.2810u+array_leave+0.2n} 0
+ {5.4714u+array_connect} 0 {5.4714u+array_connect+0.2n} {vdd} {5.4714u+array_leave} {vdd} {5.4714u+array_leave+0.2n} 0
+ {6.6619u+array_connect} 0 {6.6619u+array_connect+0.2n} {vdd} {6.6619u+array_leave} {vdd} {6.6619u+array_leave+0.2n} 0
+ {7.8524u+array_connect} 0 {7.8524u+array_connect+0.2n} {vdd} {7.8524u+array_leave} {vdd} {7.8524u+array_leave+0.2n} 0
+ {9.0429u+array_connect} 0 {9.0429u+array_connect+0.2n} {vdd} {9.0429u+array_leave} {vdd} {9.0429u+array_leave+0.2n} 0
+ {10.2333u+array_connect} 0 {10.2333u+array_connect+0.2n} {vdd} {10.2333u+array_leave} {vdd} {10.2333u+array_leave+0.2n} 0
+ {11.4238u+array_connect} 0 {11.4238u+array_connect+0.2n} {vdd} {11.4238u+array_leave} {vdd} {11.4238u+array_leave+0.2n} 0
+ {12.6143u+array_connect} 0 {12.6143u+array_connect+0.2n} {vdd} {12.6143u+array_leave} {vdd} {12.6143u+array_leave+0.2n} 0
+ {13.8048u+array_connect} 0 {13.8048u+array_connect+0.2n} {vdd} {13.8048u+array_leave} {vdd} {13.8048u+array_leave+0.2n} 0
+ {14.9952u+array_connect} 0 {14.9952u+array_connect+0.2n} {vdd} {14.9952u+array_leave} {vdd} {14.9952u+array_leave+0.2n} 0)
.param plate_start=0.54 plate_release=1.8u

.control
save v(clk_s) v(vout) v(vin_source) v(array_plate)
tran 1n 15.5u uic
set wr_singlescale
set wr_vecnames
wrdata track.txt v(clk_s) v(vout) v(vin_source) v(array_plate)
.endc
