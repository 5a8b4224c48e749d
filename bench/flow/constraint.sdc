# micora_ctrl: the reference and the master's clock, asynchronous to each other
current_design micora_ctrl

# Clocks
# The master runs at 2 MHz when locked and, by the K_vco table's slopes, below about 4.3 MHz even
# with V_TUNE at the top of the pump's range. The VCO domain is timed at 5 MHz to cover all of it.
create_clock -name ref -period 500 [get_ports ref_clk]
create_clock -name vco -period 200 [get_ports vco_clk]
set_clock_groups -asynchronous -group ref -group vco
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# The reference has 1 ns edges; the slicer's output reaches vco_clk through two inverters.
set_input_transition 1.0 [get_ports ref_clk]
set_input_transition 1.0 [get_ports vco_clk]

# en only asserts the resets, and each domain synchronises its release.
set_input_delay 0 -clock ref [get_ports en]
set_false_path -from [get_ports en]

# Pins and outputs
# The trim pins are held by the tester while en is low, and the outputs drive analog switches
# and the lock pin, so a fifth of the reference period is plenty either way.
set_input_delay 100 -clock ref [get_ports trim_pins*]
set_input_transition 1.0 [get_ports trim_pins*]
set_output_delay 100 -clock ref [get_ports {trim[*] lock}]
set_load 0.02 [all_outputs]
