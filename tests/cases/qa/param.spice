* written here as a test case: an inverter with a parameter line inside its subcircuit
.subckt param A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.param width=0.74u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=width l=0.13u ng=1 m=1
.ends
