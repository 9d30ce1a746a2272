# tm_sequencer: 50 MHz clock (architecture: sequencer clock 20 ns).
current_design tm_sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# The tester drives start, n_inj, t_high and t_low on the falling clock edge, synchronously (RTL
# header); 0.5 ns to 3 ns after it covers its drivers and the wiring to the block.
set tester_inputs [get_ports {start n_inj[*] t_high[*] t_low[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 3.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.5 $tester_inputs
set_input_transition 0.5 [all_inputs]

# hit is asynchronous: it enters through the two-flop synchroniser, so no path from it is timed.
set_input_delay -clock clk 0.0 [get_ports hit]
set_false_path -from [get_ports hit]

# The tester samples the outputs on the next rising edge; allow it 4 ns of setup and wiring.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation at every corner (design review R11): early paths 5 % faster, late paths 5 %
# slower. It is in the SDC so that every step of the flow, its repairs and its reports time with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
