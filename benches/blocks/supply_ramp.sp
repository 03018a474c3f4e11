supply_ramp: vdd rises from 0 V over 5 us with en tied to it, first hold 5 ns after ready

.include $ROOT/benches/include/fixture.spice
.include $ROOT/spice/bleska_sequencer_cosim.spice

* en follows the supply through its pin buffer
ven en_source vdd_bench 0
vclk_c clk_c_source 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)
vin vin_source 0 0.84

* first_hold is 5 ns after ready in a first run at slow_cold; the second hold
* is stretched to 3 us as the settled reference
.param first_hold=4.9005u
vclk_s clk_s_source 0 pwl(0 {vdd} {first_hold} {vdd} {first_hold+0.2n} 0
+ {first_hold+0.5u} 0 {first_hold+0.5u+0.2n} {vdd}
+ {first_hold+1u} {vdd} {first_hold+1u+0.2n} 0)
varray array_source 0 pwl(0 0
+ {first_hold+array_connect} 0 {first_hold+array_connect+0.2n} {vdd} {first_hold+array_leave} {vdd} {first_hold+array_leave+0.2n} 0
+ {first_hold+1u+array_connect} 0 {first_hold+1u+array_connect+0.2n} {vdd} {first_hold+1u+array_leave} {vdd} {first_hold+1u+array_leave+0.2n} 0)
.param plate_start=0.84 plate_release={first_hold-100n}

.control
set num_threads=1
alter @vsupply[pwl] = [ 0 0 5u 1.08 ]
save v(vdd) v(ready) v(clk_s) v(vout) v(xdut.vcm)
tran 1n 8.95u uic

meas tran ready_s when v(ready)=0.54 rise=1
meas tran supply_at_ready_v find v(vdd) when v(ready)=0.54 rise=1
meas tran first_s when v(clk_s)=0.54 fall=1
meas tran second_s when v(clk_s)=0.54 fall=2
let first_read = first_s + 400n
let settled_read = second_s + 3u
meas tran held find v(vout) at=$&first_read
meas tran settled find v(vout) at=$&settled_read
meas tran vcm_first find v(xdut.vcm) at=$&first_s
meas tran vcm_final find v(xdut.vcm) at=$&settled_read

let ready_us = ready_s*1e6
let first_edge_ns = (first_s - ready_s)*1e9
let first_sample_error_mv = (held - settled)*1e3
let vcm_short_mv = (vcm_final - vcm_first)*1e3
echo "ready_us = $&ready_us"
echo "supply_at_ready_v = $&supply_at_ready_v"
echo "first_edge_ns = $&first_edge_ns"
echo "first_sample_error_mv = $&first_sample_error_mv"
echo "vcm_short_mv = $&vcm_short_mv"
.endc
