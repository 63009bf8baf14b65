# HEARS controller constraints

set clk_period 15.625
set io_delay [expr {0.2 * $clk_period}]

# define the 64 MHz conversion clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# give the logic on either side a fifth of the period
set data_inputs [get_ports {plain force_mode tcode[*] comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# Reset is released asynchronously. The release synchroniser holds the sequence for two
# cycles, so the release is bounded to one period and removal is not checked.
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
