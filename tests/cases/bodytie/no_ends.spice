* written here as a test case: a subcircuit cut short
.subckt no_ends A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
