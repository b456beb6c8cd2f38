# Global connections skip dont_touch instances, so the rails are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells {ring_enable ring_stage* ring_close line_stage* dco_buffer line_buffer}]
set_dont_touch [get_nets {ring[*] ring_out line[*]}]
