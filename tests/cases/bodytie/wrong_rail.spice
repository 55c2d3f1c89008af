* written here as a test case: an NMOS with its bulk on VDD
.subckt wrong_rail A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
