* written here as a test case: a buffer with upper-case names
.subckt buffer A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMP1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
