* written here as a test case: a MOS line with three nodes
.subckt short_device A Y VDD VSS
XMP Y A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
