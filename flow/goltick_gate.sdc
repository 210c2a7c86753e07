current_design goltick_gate

# ring clock at the top of its 350 to 650 MHz window
set clk_period 1.538
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN, PD and BIAS_OK are asynchronous to CLK: they set, clear or hold the flops and latch directly
set_false_path -from [get_ports {en pd bias_ok}]
set_input_transition 0.1 [get_ports {en pd bias_ok}]

# ring inputs, one kit gate each
set_output_delay 0.0 -clock clk [get_ports {run clk_en}]

# SLEEP powers the bias blocks and the ring down; nothing samples it on CLK
set_false_path -to [get_ports sleep]
set_load 0.005 [all_outputs]
