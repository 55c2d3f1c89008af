* written here as a test case: the schematic of hierarchy, with the node x1/n
.subckt hierarchy D G Y VDD VSS
*.PININFO D:I G:I Y:O VDD:B VSS:B
XMN1 x1/n G D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y x1/n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y x1/n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
