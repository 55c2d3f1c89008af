* written here as a test case: an extracted netlist whose inner node of instance x1 is x1_n
.subckt hierarchy D G Y VDD VSS
XMN1 x1_n G D VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y x1_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y x1_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
