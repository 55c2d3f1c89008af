* written here as a test case: a NAND2 whose lower NMOS has its bulk on the stack node
.subckt inner_bulk A B Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n1 B VSS n1 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
