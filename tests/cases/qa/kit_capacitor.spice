* written here as a test case: an inverter with a MIM capacitor of the kit on its input
.subckt kit_capacitor A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC1 A VSS cap_cmim w=1e-6 l=1e-6
.ends
