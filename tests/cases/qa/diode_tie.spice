* written here as a test case: a tie whose inner node n is held low by an NMOS diode and turns on
* the PMOS that drives HI
.subckt diode_tie HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
XMD n n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP HI n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
