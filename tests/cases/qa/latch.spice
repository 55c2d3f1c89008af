* written here as a test case: two cross-coupled devices that hold a state, as crow8_tie does
.subckt latch HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
XMP HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
