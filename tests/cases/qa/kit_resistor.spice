* written here as a test case: an inverter whose input reaches its gates through a resistor of the kit
.subckt kit_resistor A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y g VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y g VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XR1 A g VSS rppd w=0.5e-6 l=1e-6
.ends
