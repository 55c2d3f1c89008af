* written here as a test case: a GDI cell on A passes B through its PMOS and B's inverse through its
* NMOS, and a PMOS that B = 0 turns on passes A, which restores the high of A = 1, B = 0
.subckt restored A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XMNb bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPb bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNx X A bn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPx X A B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPp X B A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
