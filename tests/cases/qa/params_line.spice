* written here as a test case: an inverter whose .subckt line ends with ngspice's PARAMS: list
.subckt params_line A Y VDD VSS PARAMS: wp=1.12u
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
