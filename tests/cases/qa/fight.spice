* written here as a test case: a PMOS on A and an NMOS on B both drive Y, so A = 0, B = 1 is a fight
.subckt fight A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
