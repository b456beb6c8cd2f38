source $::env(GESLICE_DIR)/flow/protect.tcl
geslice_protect

# The ring's two tap buffers and the ring's and line's nets are set dont_touch
# with the library's instances, so no resizer step buffers the ring or the line.
set_dont_touch [get_cells {dco_buffer line_buffer}]
set_dont_touch [get_nets {ring[*] ring_out line[*]}]
