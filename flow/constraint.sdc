# ==============================================================================
# constraint.sdc  fscv_ctrl clock and port constraints
# ==============================================================================
current_design fscv_ctrl

# clock
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Inputs and outputs get 40 % of the period as their largest delay, because
# the comparator decides in the clock-low half and the DAC switches must
# settle before the next edge. The least delay is zero, so hold is checked
# against the whole clock tree.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs
