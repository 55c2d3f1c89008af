* written here as a test case: a ring of three inverters, which does not settle from a start
.subckt ring VDD VSS
*.PININFO VDD:B VSS:B
XMP1 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 n3 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 n3 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 n1 n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 n1 n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
