# Tracker timing
current_design tracker

# Define the 10 MHz decision clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Drive inputs from the latches' NAND outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {rst_n ready up down}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]

# Latch decisions settle 5 to 10 ns after the rising edge and are sampled on the falling one.
# Reset comes from the same loop controller and is released on the same timing.
set_input_delay -clock clk -max 10 [get_ports {rst_n ready up down}]
set_input_delay -clock clk -min 5 [get_ports {rst_n ready up down}]

# Settle code and lock at the gain stage 20 ns before the next decision
set_output_delay -clock clk -max 20 [get_ports {code[*] lock}]
set_output_delay -clock clk -min 0 [get_ports {code[*] lock}]
set_load 0.02 [get_ports {code[*] lock}]
