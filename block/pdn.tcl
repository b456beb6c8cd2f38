# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The platform's grid sets its TopMetal1 and TopMetal2 straps 75.6 um apart from
# a 13.6 um offset, and pdngen refuses it on this core of 38.9 um (PDN-0185,
# insufficient width for the straps). This grid keeps the Metal1 rails and joins
# them with TopMetal1 straps 20 um apart, two of each net across the core, with
# no ring, so the core margin can stay at 4 um.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
