* written here as a test case: a well that one tie joins to VDD and another to VSS
.subckt both_rails A Y VDD VSS
XMP Y A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XRwell VDD well ntap1 R=362.2 w=0.54e-6 l=0.64e-6
XRsub well VSS ptap1 R=362.2 w=0.54e-6 l=0.64e-6
.ends
