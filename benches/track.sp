track: a 490 kHz full-scale sine sampled at nine phases

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

ven en_source 0 {vdd}
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)

* the sine crosses 0.54 V rising at the first hold, at 1.9 us
vin vin_source 0 sin(0.54 0.3 490k 0 0 24.84)

* holds every 5/9 of the input period, so that the nine samples fall 40
* degrees apart on the sine and resolve the harmonics up to the fourth
vclk_s clk_s_source 0 pwl(0 {vdd} 1.9000u {vdd} 1.9002u 0
+ 2.4000u 0 2.4002u {vdd} 3.0338u {vdd} 3.0340u 0
+ 3.5338u 0 3.5340u {vdd} 4.1676u {vdd} 4.1678u 0
+ 4.6676u 0 4.6678u {vdd} 5.3014u {vdd} 5.3016u 0
+ 5.8014u 0 5.8016u {vdd} 6.4351u {vdd} 6.4353u 0
+ 6.9351u 0 6.9353u {vdd} 7.5689u {vdd} 7.5691u 0
+ 8.0689u 0 8.0691u {vdd} 8.7027u {vdd} 8.7029u 0
+ 9.2027u 0 9.2029u {vdd} 9.8365u {vdd} 9.8367u 0
+ 10.3365u 0 10.3367u {vdd} 10.9703u {vdd} 10.9705u 0
+ 11.4703u 0 11.4705u {vdd})
varray array_source 0 pwl(0 0
+ {1.9000u+array_connect} 0 {1.9000u+array_connect+0.2n} {vdd} {1.9000u+array_leave} {vdd} {1.9000u+array_leave+0.2n} 0
+ {3.0338u+array_connect} 0 {3.0338u+array_connect+0.2n} {vdd} {3.0338u+array_leave} {vdd} {3.0338u+array_leave+0.2n} 0
+ {4.1676u+array_connect} 0 {4.1676u+array_connect+0.2n} {vdd} {4.1676u+array_leave} {vdd} {4.1676u+array_leave+0.2n} 0
+ {5.3014u+array_connect} 0 {5.3014u+array_connect+0.2n} {vdd} {5.3014u+array_leave} {vdd} {5.3014u+array_leave+0.2n} 0
+ {6.4351u+array_connect} 0 {6.4351u+array_connect+0.2n} {vdd} {6.4351u+array_leave} {vdd} {6.4351u+array_leave+0.2n} 0
+ {7.5689u+array_connect} 0 {7.5689u+array_connect+0.2n} {vdd} {7.5689u+array_leave} {vdd} {7.5689u+array_leave+0.2n} 0
+ {8.7027u+array_connect} 0 {8.7027u+array_connect+0.2n} {vdd} {8.7027u+array_leave} {vdd} {8.7027u+array_leave+0.2n} 0
+ {9.8365u+array_connect} 0 {9.8365u+array_connect+0.2n} {vdd} {9.8365u+array_leave} {vdd} {9.8365u+array_leave+0.2n} 0
+ {10.9703u+array_connect} 0 {10.9703u+array_connect+0.2n} {vdd} {10.9703u+array_leave} {vdd} {10.9703u+array_leave+0.2n} 0)
.param plate_start=0.54 plate_release=1.8u

.control
save v(clk_s) v(vout) v(vin_source) v(array_plate)
tran 1n 11.48u uic
set wr_singlescale
set wr_vecnames
wrdata track.txt v(clk_s) v(vout) v(vin_source) v(array_plate)
.endc
