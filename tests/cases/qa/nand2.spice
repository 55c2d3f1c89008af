* written here as a test case: a NAND2, whose stack node is weak or floating and drives no gate
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
