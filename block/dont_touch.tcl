# the resizer leaves dont_touch nets and cells alone, and the flags are kept in the database
set_dont_touch [get_nets *]

# global_connect skips dont_touch cells, so their supply pins are joined before the cells are frozen
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
