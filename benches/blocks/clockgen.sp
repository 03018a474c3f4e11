bleska_clockgen phases, gaps, supply and power-down leakage

* supplies, the clock generator alone on vmeas
vsup vdd 0 {vdd}
vmeas vdd gen_vdd 0
vswitch vdd switch_vdd 0
vss vss 0 0

* en and clk through two inverters each, power-down for the first 2 us
ven en_source 0 pwl(0 0 2u 0 2.0002u {vdd})
vclk clk_source 0 pwl(0 0 2.5u 0 2.5002u {vdd} 3u {vdd} 3.0002u 0 3.5u 0 3.5002u {vdd} 4u {vdd} 4.0002u 0 4.5u 0 4.5002u {vdd})
xen_buffer1 en_source en_mid vdd vss bench_inverter
xen_buffer2 en_mid en vdd vss bench_inverter
xclk_buffer1 clk_source clk_mid vdd vss bench_inverter
xclk_buffer2 clk_mid clk vdd vss bench_inverter

xdut clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b gen_vdd vss bleska_clockgen

* next stages: the input switch and the hold capacitor block
vin vin 0 0.54
xswitch vin a phi1 phi1_b switch_vdd vss bleska_switch
vvcm vcm 0 0.47
vout out 0 0.54
xholdcap a x y out vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b switch_vdd vss bleska_holdcap

.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi1e) v(phi2) v(phi1_b) v(phi2_b) v(phi1e_b) i(vmeas) i(vswitch)
tran 0.1n 4.9u uic
let vsup = v(vdd)[0]
let half = vsup/2
let low = vsup/10

* falling clk at 4 us
meas tran clk_fall when v(clk)=half fall=1 from=3.9u
meas tran phi1e_fall when v(phi1e)=half fall=1 from=3.9u
meas tran phi1_fall when v(phi1)=half fall=1 from=3.9u
meas tran phi2_rise when v(phi2)=half rise=1 from=3.9u
meas tran phi1_clear when v(phi1)=low fall=1 from=3.9u
meas tran phi2_start when v(phi2)=low rise=1 from=3.9u
let lead_ns = (phi1_fall - phi1e_fall)*1e9
let gap_fall_ns = (phi2_rise - phi1_fall)*1e9
let clear_fall_ns = (phi2_start - phi1_clear)*1e9
let clk_to_phi1e_ns = (phi1e_fall - clk_fall)*1e9
let clk_to_phi2_ns = (phi2_rise - clk_fall)*1e9
echo "lead_ns = $&lead_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "clear_fall_ns = $&clear_fall_ns"
echo "clk_to_phi1e_ns = $&clk_to_phi1e_ns"
echo "clk_to_phi2_ns = $&clk_to_phi2_ns"

* rising clk at 4.5 us
meas tran phi2_fall when v(phi2)=half fall=1 from=4.4u
meas tran phi1e_rise when v(phi1e)=half rise=1 from=4.4u
meas tran phi1_rise when v(phi1)=half rise=1 from=4.4u
meas tran phi2_clear when v(phi2)=low fall=1 from=4.4u
meas tran phi1e_start when v(phi1e)=low rise=1 from=4.4u
let gap_rise_ns = (phi1e_rise - phi2_fall)*1e9
let clear_rise_ns = (phi1e_start - phi2_clear)*1e9
let phi1_rise_lag_ns = (phi1_rise - phi1e_rise)*1e9
echo "gap_rise_ns = $&gap_rise_ns"
echo "clear_rise_ns = $&clear_rise_ns"
echo "phi1_rise_lag_ns = $&phi1_rise_lag_ns"

* complements against their phases, worst skew at 50 %
meas tran phi1_b_rise when v(phi1_b)=half rise=1 from=3.9u
meas tran phi2_b_fall when v(phi2_b)=half fall=1 from=3.9u
meas tran phi1e_b_rise when v(phi1e_b)=half rise=1 from=3.9u
let skew1 = abs(phi1_b_rise - phi1_fall)*1e9
let skew2 = abs(phi2_b_fall - phi2_rise)*1e9
let skew1e = abs(phi1e_b_rise - phi1e_fall)*1e9

* the flip switch pmos sees phi2_b, so take the gaps on it as well
meas tran phi2_b_rise when v(phi2_b)=half rise=1 from=4.4u
let gap_fall_b_ns = (phi2_b_fall - phi1_fall)*1e9
let gap_rise_b_ns = (phi1e_rise - phi2_b_rise)*1e9
echo "gap_fall_b_ns = $&gap_fall_b_ns"
echo "gap_rise_b_ns = $&gap_rise_b_ns"
echo "skew_phi1_ns = $&skew1"
echo "skew_phi2_ns = $&skew2"
echo "skew_phi1e_ns = $&skew1e"

* supply over one 1 us cycle, and power-down with clocks stopped
meas tran gen_a avg i(vmeas) from=3.5u to=4.5u
meas tran switch_a avg i(vswitch) from=3.5u to=4.5u
meas tran leak_a avg i(vmeas) from=1.5u to=2u
let clock_ua = gen_a*1e6
let bootstrap_ua = switch_a*1e6
let leak_na = leak_a*1e9
echo "clock_ua = $&clock_ua"
echo "bootstrap_ua = $&bootstrap_ua"
echo "leak_na = $&leak_na"
meas tran pd_phi1 max v(phi1) from=1u to=2u
meas tran pd_phi1e max v(phi1e) from=1u to=2u
meas tran pd_phi2 max v(phi2) from=1u to=2u
meas tran pd_phi2_b min v(phi2_b) from=1u to=2u
.endc

.end
