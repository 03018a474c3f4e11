sequencer as synthesised kit cells, wake-up, clear and leakage at fast_hot
.include $ROOT/build/synth/bleska_sequencer.spice

xseq clk_c en bias_en ready vdd_seq vss bleska_sequencer
vseq vdd vdd_seq 0
vsup vdd 0 {vdd}
vgnd vss 0 0

* output loads
xload_bias bias_en bias_en_b vdd vss sg13g2_inv_1
xload_ready ready ready_b vdd vss sg13g2_inv_1

* The clock stops low after 50 cycles, at about 3.19 us, and en falls at
* 3.3 us, so the leakage window from 4 to 5 us sees clocks stopped and en low.
vclk clk_c 0 pulse(0 {vdd} 61.4n 200p 200p 31.05n 62.5n 50)
ven en 0 pwl(0 0 1u 0 1.0002u {vdd} 3.3u {vdd} 3.3002u 0)

.control
set num_threads=1
save v(en) v(bias_en) v(ready) v(vdd) i(vseq)
tran 1n 5u

let vsup = v(vdd)[0]
let half = vsup/2
meas tran en_rise when v(en)=half rise=1
meas tran bias_rise when v(bias_en)=half rise=1
meas tran ready_rise when v(ready)=half rise=1
meas tran en_fall when v(en)=half fall=1
meas tran bias_fall when v(bias_en)=half fall=1
meas tran ready_fall when v(ready)=half fall=1
meas tran idd avg i(vseq) from=4u to=5u

let bias_en_ns = (bias_rise - en_rise)*1e9
let ready_us = (ready_rise - en_rise)*1e6
let bias_en_clear_ns = (bias_fall - en_fall)*1e9
let ready_clear_ns = (ready_fall - en_fall)*1e9
let sequencer_leak_na = idd*1e9
echo "bias_en_ns = $&bias_en_ns"
echo "ready_us = $&ready_us"
echo "bias_en_clear_ns = $&bias_en_clear_ns"
echo "ready_clear_ns = $&ready_clear_ns"
echo "sequencer_leak_na = $&sequencer_leak_na"
.endc
.end
