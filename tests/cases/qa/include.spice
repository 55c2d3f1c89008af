* written here as a test case: an include inside the subcircuit, which could hold more elements
.subckt include A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.include more.spice
.ends
