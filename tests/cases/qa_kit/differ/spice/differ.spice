* written here as a test case: the inverter of differ.cdl with an NMOS load in place of its PMOS, so Y is weak high and fights
.subckt case_inv Y A VDD VSS
XN1 Y VDD VDD VSS sg13_lv_nmos w=300n l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
