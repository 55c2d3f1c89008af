source [file join $::env(PLATFORM_DIR) template.tcl]
set template [template::read [file join $::env(PLATFORM_DIR) crow8.template]]

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# no ring, which the kit's platform sizes for a core of 100 um or more; the straps carry the pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}

# followpins on the cells' rails
add_pdn_stripe -grid {grid} -layer {Metal1} -width [dict get $template rail_width] -followpins

# straps of both supplies on each top metal
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.16} -offset {4.8}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.2} -pitch {15.12} -offset {3.36}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
