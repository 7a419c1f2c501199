current_design tanlix_ctrl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ASYNCHRONOUS INPUTS
# gain, trim and rst_n enter two-stage synchronisers, so no path from them is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {gain[*] trim[*] rst_n}]
set_false_path -from [get_ports {gain[*] trim[*] rst_n}]

# TAP AND TRIM LINES
# sel drives the level shifters in tanlix_rl_array and trim_line those of
# tanlix_trim, which act a clock later.
set_output_delay 4.0 -clock clk [get_ports {sel[*] trim_line[*]}]
set_load 0.02 [get_ports {sel[*] trim_line[*]}]
