current_design pulse_seq

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS AND OUTPUTS
# rst_n is timed like the other inputs, since its release is expected to be
# synchronous to clk, and its assertion needs no timing.
set inputs [all_inputs -no_clocks]
set_input_delay -max 1.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
