bleska_bias currents, vcm level and settling after en, power-down leakage

* supplies, the bias block alone on vmeas
vsup vdd 0 {vdd}
vmeas vdd bias_vdd 0
vamp vdd amp_vdd 0
vss vss 0 0

* reference current from its own source, returning through vss
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u

* en and clk through two inverters each, power-down for the first 2 us, clocks start with en
ven en_source 0 pwl(0 0 2u 0 2.0002u {vdd})
vclk clk_source 0 pulse(0 {vdd} 2u 200p 200p 0.4998u 1u)
xen_buffer1 en_source en_mid vdd vss bench_inverter
xen_buffer2 en_mid en vdd vss bench_inverter
xclk_buffer1 clk_source clk_mid vdd vss bench_inverter
xclk_buffer2 clk_mid clk vdd vss bench_inverter

xdut iref en ibias vcm bias_vdd vss bleska_bias

* amplifier bias input, a diode-connected pmos from its own supply
xamp_diode ibias ibias amp_vdd amp_vdd sg13_lv_pmos w=2u l=1u

* vcm load: the hold capacitor block with out held at the top of the span
vout out 0 0.84
xclockgen clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_clockgen
xholdcap a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap

* a second bias block and load with out at the bottom of the span
iref_low ref_supply iref_low 1u
xdut_low iref_low en ibias_low vcm_low vdd vss bleska_bias
xamp_diode_low ibias_low ibias_low vdd vdd sg13_lv_pmos w=2u l=1u
vout_low out_low 0 0.24
xholdcap_low a_low x_low y_low out_low vcm_low phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd vss bleska_holdcap

.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter

.control
set num_threads=1
save v(vdd) v(vcm) v(en) v(phi1e) v(iref) i(vmeas) i(vamp) v(y) v(y_low) v(vcm_low)
tran 1n 8u uic
let vsup = v(vdd)[0]
let half = vsup/2

* vcm as sampled on y, 5 ns after each sampling edge, the sixth as the final level
meas tran en_rise when v(en)=half rise=1
meas tran t_s1 when v(phi1e)=half fall=1
meas tran t_s2 when v(phi1e)=half fall=2
meas tran t_s6 when v(phi1e)=half fall=6
let t_y1 = t_s1 + 5n
let t_y2 = t_s2 + 5n
let t_y6 = t_s6 + 5n
meas tran y1 find v(y) at=t_y1
meas tran y2 find v(y) at=t_y2
meas tran vcm_v find v(y) at=t_y6
meas tran vcm_idle_v find v(vcm) at=7.9u
echo "vcm_idle_v = $&vcm_idle_v"
let vcm_ratio = vcm_v/vsup
let vcm_shift_mv = (vcm_v - vcm_idle_v)*1e3
let sample1_us = (t_s1 - en_rise)*1e6
let sample2_us = (t_s2 - en_rise)*1e6
let vcm_error1_mv = abs(y1 - vcm_v)*1e3
let vcm_error2_mv = abs(y2 - vcm_v)*1e3
echo "vcm_ratio = $&vcm_ratio"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "sample1_us = $&sample1_us"
echo "vcm_error1_mv = $&vcm_error1_mv"
echo "sample2_us = $&sample2_us"
echo "vcm_error2_mv = $&vcm_error2_mv"
meas tran y1_low find v(y_low) at=t_y1
meas tran y2_low find v(y_low) at=t_y2
meas tran vcm_low_v find v(y_low) at=t_y6
let vcm_low_shift_mv = (vcm_low_v - vcm_idle_v)*1e3
let vcm_low_error2_mv = abs(y2_low - vcm_low_v)*1e3
echo "vcm_low_v = $&vcm_low_v"
echo "vcm_low_shift_mv = $&vcm_low_shift_mv"
echo "vcm_low_error2_mv = $&vcm_low_error2_mv"

* vcm node itself: first entry into 30 mV of the final level, and its ripple in track
let lowband = vcm_v - 0.03
meas tran vcm_enter when v(vcm)=lowband rise=1 from=2u
let vcm_settle_us = (vcm_enter - en_rise)*1e6
echo "vcm_settle_us = $&vcm_settle_us"
meas tran vcm_track_max max v(vcm) from=6.01u to=6.49u
meas tran vcm_track_min min v(vcm) from=6.01u to=6.49u
let vcm_kick_mv = (vcm_track_max - vcm_track_min)*1e3
echo "vcm_kick_mv = $&vcm_kick_mv"

* currents, en high over whole cycles and en low
meas tran ibias_a avg i(vamp) from=6u to=7u
meas tran bias_a avg i(vmeas) from=6u to=7u
meas tran ibias_pd_a avg i(vamp) from=1.5u to=2u
meas tran bias_pd_a avg i(vmeas) from=1.5u to=2u
meas tran iref_v find v(iref) at=7u
meas tran iref_pd_v find v(iref) at=1.9u
let ibias_ua = ibias_a*1e6
let bias_supply_ua = bias_a*1e6
let ibias_pd_na = ibias_pd_a*1e9
let leak_na = bias_pd_a*1e9
echo "ibias_ua = $&ibias_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "ibias_pd_na = $&ibias_pd_na"
echo "leak_na = $&leak_na"
.endc

.end
