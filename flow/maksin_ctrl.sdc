# maksin_ctrl constraints
current_design maksin_ctrl

set period 10.0
create_clock -name tone_clock -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks tone_clock]

# The settings come from logic on the tone clock. The reset is released in step with it too,
# so its recovery and removal are timed like any input.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock tone_clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock tone_clock -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# analog pins: a tap gate of the array and the wire to it
set_output_delay -clock tone_clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock tone_clock -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
