current_design adpll_core

create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The ring is a combinational loop by design. Its feedback arc into the enable
# NAND is disabled so the loop is broken at one known place.
set_disable_timing -from A -to Y [get_cells ring_enable]

# The dco clock starts at the divider's tap buffer, not on the ring, because
# clock tree synthesis buffers every net downstream of a clock source and would
# cut into the ring and the line. The line starts at the same edge from its own
# tap buffer. Its period is set under the ring's at typ with every TRIM low
# (0.659 ns from the Liberty arcs of the routed block and 0.708 ns in ngspice,
# runs/block-timing.txt), so the divider is timed faster than the ring runs.
create_clock -name dco -period 0.64 [get_pins dco_buffer/X]
set_input_delay 0.0 -clock dco [get_pins line_buffer/X]

# The taps sample the line at a reference edge that has no phase relation to the
# ring, which is what the line measures.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks dco]

# inputs
set_input_delay 4.0 -clock ref_clk [get_ports {rst_n en trim[*]}]
# en starts and stops the ring, and rst_n is released while en holds it stopped,
# so neither has timing against either clock.
set_false_path -from [get_ports {rst_n en}]

# outputs
set_output_delay 4.0 -clock ref_clk [get_ports {taps[*]}]
set_output_delay 0.1 -clock dco [get_ports div_out]
