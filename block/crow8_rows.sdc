create_clock -name virtual_clock -period 2.0

set_input_delay 0.4 -clock virtual_clock [all_inputs]
set_output_delay 0.4 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell crow8_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# the Liberty files set no limits and the flow's metrics fail without them, so the
# design takes the edges of the tables
set_max_transition 1.5 [current_design]
set_max_capacitance 0.06 [current_design]
set_max_fanout 8 [current_design]
