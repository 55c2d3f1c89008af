* written here as a test case: A reaches B, marked as an input, through two NMOS on C and D, so
* with C = D = 1 and A unlike B the inputs fight at m
.subckt inputs_in_series A C D B Y VDD VSS
*.PININFO A:I C:I D:I B:I Y:O VDD:B VSS:B
XM1 A C m VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 m D B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
