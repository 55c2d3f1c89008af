* written here as a test case: D passed by a transmission gate when G is high, into an inverter
.subckt transmission D G Y VDD VSS
*.PININFO D:I G:I Y:O VDD:B VSS:B
XMNg gn G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPg gn G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n G D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n gn D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP Y n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
