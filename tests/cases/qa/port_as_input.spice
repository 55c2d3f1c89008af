* written here as a test case: an inverter and a second inverter whose output Z the PININFO marks
* as an input
.subckt port_as_input A Y Z VDD VSS
*.PININFO A:I Y:O Z:I VDD:B VSS:B
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
