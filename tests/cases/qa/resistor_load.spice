* written here as a test case: a resistor from VDD loads the inner node n, which an NMOS on A pulls
* down against it
.subckt resistor_load A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
R1 VDD n 10k
XM1 n A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
