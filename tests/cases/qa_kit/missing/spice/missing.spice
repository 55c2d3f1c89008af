* written here as a test case: a netlist that holds a buffer and not the inverter that missing.cdl holds
.subckt case_buf X A VDD VSS
XP0 n A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 n A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 X n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 X n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
