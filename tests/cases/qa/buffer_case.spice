* written here as a test case: the buffer with lower-case rails and ports, and its inner net and
* input spelled in mixed case
.SUBCKT Buffer_Case a x vdd vss
*.PININFO A:I X:O VDD:B VSS:B
XMP1 Mid a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 MID A vss VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 X mid Vdd VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 x mId VSS vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
