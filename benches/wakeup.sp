wakeup: from power-down, the first hold 5 ns after ready, then a settled reference, for both steps of the array plate

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

* en rises at 0.2 us; ready follows on the 34th rising converter clock edge
.param clock_period=62.5n
.param edge={20n+33*clock_period+5n}
ven en_source 0 pwl(0 0 0.2u 0 0.2002u {vdd})
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p {clock_period/2-0.2n} {clock_period})

* clk_s stays high (track) through the wake-up; the first hold follows ready
* by 5 ns, the second samples the same input 1 us later and is stretched to
* 3 us, and a track of 1 us then gives vcm's settled level
vclk_s clk_s_source 0 pwl(0 {vdd}
+ {edge} {vdd} {edge+0.2n} 0 {edge+0.5u} 0 {edge+0.5u+0.2n} {vdd}
+ {edge+1u} {vdd} {edge+1u+0.2n} 0 {edge+4.01u} 0 {edge+4.01u+0.2n} {vdd})
varray array_source 0 pwl(0 0
+ {edge+array_connect} 0 {edge+array_connect+0.2n} {vdd} {edge+array_leave} {vdd} {edge+array_leave+0.2n} 0
+ {edge+1u+array_connect} 0 {edge+1u+array_connect+0.2n} {vdd} {edge+1u+array_leave} {vdd} {edge+1u+array_leave+0.2n} 0)

* the first run samples 0.24 V onto a plate left at 0.84 V
vin vin_source 0 0.24
.param plate_start=0.84 plate_release={edge-0.1u}

.control
save v(en) v(ready) v(clk_s) v(vout) v(xdut.vcm) v(xdut.ibias) v(xdut.xamp.vbn) v(xdut.xamp.vbp) v(array_plate)
set wr_singlescale
set wr_vecnames
tran 1n 7.1u uic
wrdata wakeup.txt v(en) v(ready) v(clk_s) v(vout) v(xdut.vcm) v(xdut.ibias) v(xdut.xamp.vbn) v(xdut.xamp.vbp) v(array_plate)

* the second run starts afresh from every node at 0 V and samples 0.84 V
* onto a plate left at 0.24 V
alter vin dc=0.84
alter vplate_start dc=0.24
tran 1n 7.1u uic
wrdata wakeup_rise.txt v(en) v(ready) v(clk_s) v(vout) v(xdut.vcm) v(xdut.ibias) v(xdut.xamp.vbn) v(xdut.xamp.vbp) v(array_plate)
.endc
