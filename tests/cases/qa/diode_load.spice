* written here as a test case: a PMOS on A pulls the inner node n up against an NMOS diode, a
* ratioed fight with A = 0, and n drives an inverter
.subckt diode_load A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XM1 n A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 n n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP Y n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
