.subckt bleska_sequencer clk en bias_en ready vdd vss

* input bridges
* Thresholds are fixed at 40% and 60% of 1.08 V, so that they suit every
* supply from 1.08 to 1.32 V.
aseq_in [en clk] [en_d clk_d] seq_in
.model seq_in adc_bridge in_low=0.43 in_high=0.65 rise_delay=10p fall_delay=10p

* verilated logic
aseq [en_d clk_d] [ready_d bias_en_d] seq_logic
.model seq_logic d_cosim delay=100p simulation="$ROOT/build/rtl/bleska_sequencer_cosim.so"

* output bridges
aseq_out [ready_d bias_en_d] [ready bias_en] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends bleska_sequencer
