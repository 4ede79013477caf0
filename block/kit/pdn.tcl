# POWER OF KIT_SLICE
# The same plan as block/flow.tcl: Metal1 followpins and Metal4 straps, no
# ring, as the platform's TopMetal straps do not fit a block this small.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -spacing {0.84} -pitch {20.16} -offset {4.8}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
