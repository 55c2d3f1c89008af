* written here as a test case: a PMOS whose well reaches VDD through a kit resistor
.subckt resistor_bulk A Y VDD VSS
XMP Y A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XR1 well VDD sub! rppd w=0.5e-6 l=1e-6
.ends
