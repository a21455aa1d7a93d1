current_design lempf_ctrl

# The logic has no clock. A virtual clock of 4 ns with 1 ns of input and 1 ns of output
# delay leaves 2 ns from the code and pd pins to the enables.
set clk_period 4.0
set io_delay 1.0
create_clock -name vclk -period $clk_period

set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# each enable drives about 20 um of switch and timer gates in the bias block
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.03 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
