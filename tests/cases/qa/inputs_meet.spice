* written here as a test case: D0 and D1 pass through NMOS devices on S0 and S1 to the node m, which
* drives Y; with S0 = S1 = 1 and D0 unlike D1 the two inputs meet at m, a fight
.subckt inputs_meet D0 D1 S0 S1 Y VDD VSS
*.PININFO D0:I D1:I S0:I S1:I Y:O VDD:B VSS:B
XMN0 m S0 D0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN1 m S1 D1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
