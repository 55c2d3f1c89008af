* written here as a test case: an inverter with a ptap1 tie that lands on its output
.subckt tie_on_output A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XT1 VSS Y ptap1 R=362.2 w=0.54e-6 l=0.64e-6
.ends
