# Sequencer constraints

current_design dg_seq

# 10 MHz clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs and outputs
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr 0.2 * $period] -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
