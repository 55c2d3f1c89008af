* written here as a test case: the file holds a subcircuit of another name
.subckt someone A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
