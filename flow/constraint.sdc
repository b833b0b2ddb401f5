# DDC timing constraints
current_design ddc

# Clock
# The top drives clk with the modulator clock inverted (64 MHz).
set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
# 5 % early and late, as the routed design is judged.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers, loads and limits
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Modulator code
# q[6:0] changes t_r (about 1 ns) after the modulator clock rises, which is clk falling here,
# and holds for a period: 3.0 ns covers t_r at the slow corner with the route to the logic.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {therm[*]}]

# Reset
# Timed as if released by a register on clk.
set_input_delay -clock clk -max 3.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# Outputs
# A register outside on clk gets 3.0 ns of the period.
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
