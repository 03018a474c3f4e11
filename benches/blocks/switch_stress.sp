bleska_switch stress and power-down leakage

* supplies, the switch alone on vmeas
vsup vdd 0 {vdd}
vmeas vdd dut_vdd 0
vss vss 0 0

* sample clock, four cycles then stopped low for power-down
vclk clk 0 pwl(0 0 0.5u 0 0.5002u {vdd} 1u {vdd} 1.0002u 0 1.5u 0 1.5002u {vdd} 2u {vdd} 2.0002u 0
+ 2.5u 0 2.5002u {vdd} 3u {vdd} 3.0002u 0 3.5u 0 3.5002u {vdd} 4u {vdd} 4.0002u 0)
xdrive_b clk phi1_b vdd vss bench_inverter
xdrive phi1_b phi1 vdd vss bench_inverter

* input alternating 0.84 and 0.24 V each track, 1 kohm source
vsource source 0 pwl(0 0.84 1.2u 0.84 1.25u 0.24 2.2u 0.24 2.25u 0.84 3.2u 0.84 3.25u 0.24)
rsource source vin 1k
xdut vin a phi1 phi1_b dut_vdd vss bleska_switch
xhold a vss cap_cmim w=44.7u l=44.7u

.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter

.control
set num_threads=1
save v(vdd) v(vin) v(a) v(phi1) v(phi1_b) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.middle) v(xdut.steer) i(vmeas)
tran 0.5n 8u
let vsup = v(vdd)[0]
let vgate = v(xdut.gate)
let vtop = v(xdut.top)
let vbottom = v(xdut.bottom)
let vmiddle = v(xdut.middle)
let vsteer = v(xdut.steer)
let vd = v(vdd)
let zero = 0*vd

* terminal pairs of every device, d g s
let stress = 0*vd
let stress = max(stress, abs(vgate - v(vin)))
let stress = max(stress, abs(vgate - v(a)))
let stress = max(stress, abs(v(vin) - v(a)))
let stress = max(stress, abs(vgate - vtop))
let stress = max(stress, abs(vgate - vd))
let stress = max(stress, abs(vtop - vd))
let stress = max(stress, abs(v(phi1_b) - vbottom))
let stress = max(stress, abs(vbottom))
let stress = max(stress, abs(vd - vgate))
let stress = max(stress, abs(vd - vmiddle))
let stress = max(stress, abs(vgate - vmiddle))
let stress = max(stress, abs(v(phi1_b) - vmiddle))
let stress = max(stress, abs(vmiddle))
let stress = max(stress, abs(v(phi1_b)))
let stress = max(stress, abs(v(phi1_b) - vd))
let stress = max(stress, abs(vsteer - vtop))
let stress = max(stress, abs(vsteer - vgate))
let stress = max(stress, abs(vtop - vgate))
let stress = max(stress, abs(vgate - vsteer))
let stress = max(stress, abs(v(phi1) - vsteer))
let stress = max(stress, abs(v(phi1) - vbottom))
let stress = max(stress, abs(vsteer - vbottom))
let stress = max(stress, abs(vgate - vbottom))
let stress = max(stress, abs(v(vin) - vbottom))
meas tran stress_max_v max stress from=0.4u to=8u
let stress_margin_v = vsup - stress_max_v
echo "stress_margin_v = $&stress_margin_v"

* n-well of the top-side pmos must stay the highest node
let forward = max(vgate - vtop, vsteer - vtop)
let forward = max(forward, vd - vtop)
meas tran well_forward_max_v max forward from=0.4u to=8u

* boosted overdrive at the end of the two tracks
let boost = vgate - v(vin)
meas tran boost_vgs_084_v find boost at=3.95u
meas tran boost_vgs_024_v find boost at=2.95u

* supply over the last running cycle, boost capacitor refill included
meas tran run_a avg i(vmeas) from=3u to=4u
let bootstrap_ua = run_a*1e6
echo "bootstrap_ua = $&bootstrap_ua"

* power-down leakage, switch supply only
meas tran leak_a avg i(vmeas) from=7u to=8u
let leak_na = leak_a*1e9
echo "leak_na = $&leak_na"
meas tran gate_pd_v find vgate at=8u
.endc

.end
