sequencer in d_cosim, wake-up and clear
.include $ROOT/spice/bleska_sequencer_cosim.spice

xseq clk_c en bias_en ready vdd vss bleska_sequencer
vsup vdd 0 {vdd}
vgnd vss 0 0

* The last clock edge before en comes 1 ns ahead of it, which is the worst
* phase and leaves ready at its latest.
vclk clk_c 0 pulse(0 {vdd} 61.4n 200p 200p 31.05n 62.5n)
ven en 0 pwl(0 0 1u 0 1.0002u {vdd} 3.3u {vdd} 3.3002u 0)

.control
set num_threads=1
save v(en) v(bias_en) v(ready) v(vdd)
tran 1n 3.4u

let vsup = v(vdd)[0]
let half = vsup/2
meas tran en_rise when v(en)=half rise=1
meas tran bias_rise when v(bias_en)=half rise=1
meas tran ready_rise when v(ready)=half rise=1
meas tran en_fall when v(en)=half fall=1
meas tran bias_fall when v(bias_en)=half fall=1
meas tran ready_fall when v(ready)=half fall=1

let bias_en_ns = (bias_rise - en_rise)*1e9
let ready_us = (ready_rise - en_rise)*1e6
let bias_en_clear_ns = (bias_fall - en_fall)*1e9
let ready_clear_ns = (ready_fall - en_fall)*1e9
echo "bias_en_ns = $&bias_en_ns"
echo "ready_us = $&ready_us"
echo "bias_en_clear_ns = $&bias_en_clear_ns"
echo "ready_clear_ns = $&ready_clear_ns"
.endc
.end
