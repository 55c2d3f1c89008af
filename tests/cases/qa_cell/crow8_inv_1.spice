* written here as a test case: crow8_inv_1 whose NMOS line is cut short
.subckt crow8_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A sg13_lv_nmos w=0.74u
.ends
