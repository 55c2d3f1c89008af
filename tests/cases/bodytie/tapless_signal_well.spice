* written here as a test case: a tapless cell whose PMOS bulk is on its inner signal net well, which
* shares its name with the tap's tied net
.subckt tapless_signal_well A Y VDD VSS
XMP1 well A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 well A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Y well VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Y well VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
