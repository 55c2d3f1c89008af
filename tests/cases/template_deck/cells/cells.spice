* written here as the test cases' schematic ports
.subckt cell_good A Y VDD VSS
.ends
.subckt rail_027 A Y VDD VSS
.ends
.subckt rail_029 A Y VDD VSS
.ends
.subckt rail_off_centre A Y VDD VSS
.ends
.subckt rail_short A Y VDD VSS
.ends
.subckt rail_none A Y VDD VSS
.ends
.subckt nwell_low A Y VDD VSS
.ends
.subckt nwell_high A Y VDD VSS
.ends
.subckt nwell_narrow A Y VDD VSS
.ends
.subckt psd_high A Y VDD VSS
.ends
.subckt psd_island A Y VDD VSS
.ends
.subckt pin_exact A Y VDD VSS
.ends
.subckt pin_short A Y VDD VSS
.ends
.subckt pin_off A Y VDD VSS
.ends
.subckt pins_off_first A Y VDD VSS
.ends
.subckt window_limit A Y VDD VSS
.ends
.subckt nmos_high A Y VDD VSS
.ends
.subckt pmos_low A Y VDD VSS
.ends
.subckt activ_limit A Y VDD VSS
.ends
.subckt activ_left A Y VDD VSS
.ends
.subckt activ_right A Y VDD VSS
.ends
.subckt metal1_right A Y VDD VSS
.ends
.subckt cont_left A Y VDD VSS
.ends
.subckt width_off A Y VDD VSS
.ends
.subckt height_off A Y VDD VSS
.ends
.subckt lef_differs A Y VDD VSS
.ends
.subckt label_bare A Y VDD VSS
.ends
.subckt port_unlabelled A Y VDD VSS
.ends
.subckt pins_off_second A Y VDD VSS
.ends
.subckt metal2_limit A Y VDD VSS
.ends
.subckt metal2_low A Y VDD VSS
.ends
.subckt metal2_high A Y VDD VSS
.ends
