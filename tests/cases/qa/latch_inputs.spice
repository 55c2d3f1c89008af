* written here as a test case: a cross-coupled pair that a weak NMOS on CLK writes from D
.subckt latch_inputs D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
XW D CLK s VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XP1 sb s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 sb s VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 s sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 s sb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP3 Q sb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN3 Q sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
