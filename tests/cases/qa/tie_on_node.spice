* written here as a test case: two inverters whose PMOS sit on the net well, tied to VDD, and a
* second ntap1 that joins well to the inner node n
.subckt tie_on_node A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP1 n A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Y n VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XT1 VDD well ntap1 R=362.2 w=0.54e-6 l=0.64e-6
XT2 n well ntap1 R=362.2 w=0.54e-6 l=0.64e-6
.ends
