bleska_holdamp tail boost, dc sweeps and full-scale kick

.include $ROOT/spice/bleska.spice

* supply, reference and bias block
vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
iref 0 iref 1u
xbias iref en ibias vcm vdd vss bleska_bias
irefk 0 irefk 1u
xbiask irefk en ibiask vcmk vdd vss bleska_bias

* dc sweeps: y on vcm, x swept about it, out held at 0 V or vdd through vmeas
xdc vcm x outdc ibias en vdd vss bleska_holdamp
vmeas outdc force 0
vforce force 0 0
vinput x vcm 0

* kick: the amplifier in its hold connection with its own supply, so that
* release_pct reads the tail alone. The kick circuit is unpowered for the dc
* sweeps, because the clock generator has no operating point at slow_cold.
vsupk vddk 0 0
vsupc vddc 0 0
xkick y xk outk ibiask en vddk vss bleska_holdamp
vmeask outk out 0
xclock clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vddc vss bleska_clockgen
xswitch vin a phi1 phi1_b vddc vss bleska_switch
xhold a xk y out vcmk phi1 phi1_b phi1e phi1e_b phi2 phi2_b vddc vss bleska_holdcap
xarray out vss cap_cmim w=36.5u l=36.5u
rsource vin_source vin 1k
xdrive clk_source clk vddc vss bleska_buffer

* track at 0.84 V, hold from 0.5 us, track at 0.24 V, then a long hold from
* 2 us: the full-scale step down with 3 us for the release
vclk clk_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 1.5u 0 1.5002u {vdd} 2u {vdd} 2.0002u 0)
vin vin_source 0 pwl(0 0.84 1.5u 0.84 1.5002u 0.24)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vcm) i(vmeas) v(phi2) i(vmeask) i(vsupk)
op
let supply = v(vdd)
set supplyvalue = "$&supply"

* out held at 0 V, the source current is i_r
dc vinput -0.3 0.3 0.002
let source = i(vmeas)
wrdata boost_source.txt source

* out held at vdd, the sink current is i_l
alter vforce dc = $supplyvalue
dc vinput -0.3 0.3 0.002
let sink = -i(vmeas)
wrdata boost_sink.txt sink

* kick in the hold connection, from zero as the macro powers up
alter vsupk dc = $supplyvalue
alter vsupc dc = $supplyvalue
tran 0.5n 5.1u uic
let kick = v(phi2)
let output = i(vmeask)
let supplycurrent = -i(vsupk)
wrdata boost_kick.txt kick output supplycurrent
.endc
.end
