* written here as a test case: an inverter whose output reaches Y through a resistor
.subckt series_resistor A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
R1 n Y 100
.ends
