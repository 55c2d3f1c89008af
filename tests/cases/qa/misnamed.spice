* written here as a test case: an extracted netlist that names the inner node m instead of n
.subckt nmos_pass D G Y VDD VSS
XMN1 m G D VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
