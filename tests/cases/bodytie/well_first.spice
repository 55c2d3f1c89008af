* written here as a test case: a PMOS on the net well, which its own tie joins to VDD, named well first
.subckt well_first A Y VDD VSS
XMP Y A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XRwell well VDD ntap1 R=362.2 w=0.54e-6 l=0.64e-6
.ends
