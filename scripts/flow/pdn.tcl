# Followpins and TopMetal1 stripes on the block's own supply, no ring
add_global_connection -net $::env(POWER_NET) -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power $::env(POWER_NET) -ground VSS

define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 1.8 -pitch 12.0 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
