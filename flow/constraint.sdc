current_design bleska_sequencer

# converter clock clk_c
create_clock -name clk -period 62.5 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en clears both registers asynchronously and is released at any time against
# clk. Only the first synchroniser stage has a D input (1) that differs from
# its reset value when en rises, and the second stage resolves it, so no path
# from en is timed.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

set_output_delay 0 -clock clk [get_ports {bias_en ready}]
