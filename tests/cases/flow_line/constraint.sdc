current_design flow_line

create_clock -name clk -period 10.0 [get_ports clk]

# inputs
set_input_delay 2.0 -clock clk [get_ports {rst_n start trim_load trim_in[*]}]
# The start edge has no phase relation to clk, and the line is sampled where the
# edge has reached, so neither the start nor the line is timed against clk.
set_false_path -from [get_ports start]

# outputs
set_output_delay 2.0 -clock clk [get_ports {taps[*] early}]
