wakeup: from power-down, the first hold 5 ns after ready, then a settled reference

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

* en rises at 0.2 us; ready follows on the 31st converter clock (2.0826 us)
ven en_source 0 pwl(0 0 0.2u 0 0.2002u {vdd})
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)
vin vin_source 0 0.84

* clk_s stays high (track) through the wake-up; its first falling edge at the
* pin comes 5 ns after ready, and the second hold is stretched to 3 us
vclk_s clk_s_source 0 pwl(0 {vdd} 2.0875u {vdd} 2.0877u 0 2.5875u 0 2.5877u {vdd}
+ 3.0875u {vdd} 3.0877u 0)
varray array_source 0 pwl(0 0
+ {2.0875u+array_connect} 0 {2.0875u+array_connect+0.2n} {vdd} {2.0875u+array_leave} {vdd} {2.0875u+array_leave+0.2n} 0
+ {3.0875u+array_connect} 0 {3.0875u+array_connect+0.2n} {vdd} {3.0875u+array_leave} {vdd} {3.0875u+array_leave+0.2n} 0)
.param plate_start=0.84 plate_release=1.9875u

.control
save v(en) v(ready) v(clk_s) v(vout) v(xdut.vcm) v(xdut.ibias) v(xdut.xamp.vbn) v(xdut.xamp.vbp) v(array_plate)
tran 1n 6.1u uic
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(en) v(ready) v(clk_s) v(vout) v(xdut.vcm) v(xdut.ibias) v(xdut.xamp.vbn) v(xdut.xamp.vbp) v(array_plate)
.endc
