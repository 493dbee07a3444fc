# CLOCKS
# fb_clk is the oscillator divided by 30. The bank reaches about 3.4 GHz at the fast corner, and the
# divide-by-2 toggles to 3.5 GHz, so 8 ns (3.75 GHz / 30) bounds every band with margin.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk -period 8.0 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
set register_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set analog_outputs [get_ports {band[*] icp[*] preset[*] en_bias en_vco hold aac_fast en_div rst_b en_pfd en_cp en_buf locked cal_fail
                             tap_en tap_ratio[*] tap_stb}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# The bank switch gates hang straight on band, 320 um of gate at the top bit.
set_load 0.05 $analog_outputs
set_load 0.6 [get_ports {band[*]}]
set_load 0.02 [get_ports {reg_read_data[*]}]

set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 4.0 [get_ports {reg_read_data[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_read_data[*]}]
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# CROSSINGS
# rst_n is asserted asynchronously and released through a synchroniser in each domain, so its
# release is only bounded to one reference period and gets no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The fb count crosses as a registered Gray word. Each bit must reach the first synchroniser stage
# within one fb period, so a sample sees the old or the new count, and no hold check applies
# between the unrelated clocks.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_cells {counter.gray_meta*}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_cells {counter.gray_meta*}]
