source [file join $::env(PLATFORM_DIR) template.tcl]
set template [template::read [file join $::env(PLATFORM_DIR) crow8.template]]

# the tap is also the endcap, so no row end lies a whole distance from a tap
tapcell -endcap_master $::env(TAP_CELL_NAME) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -distance [dict get $template tap_distance]
