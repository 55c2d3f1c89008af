* written here as a test case: a tapless cell whose PMOS sits on the net well
.subckt tapless_well A Y VDD VSS
XMP Y A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
