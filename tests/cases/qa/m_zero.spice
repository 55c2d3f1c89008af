* written here as a test case: an inverter whose pull-up has m=0, so ngspice leaves it out
.subckt m_zero A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=0
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
