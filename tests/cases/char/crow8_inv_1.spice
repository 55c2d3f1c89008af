* crow8_inv_1 for the characteriser's tests
.subckt crow8_inv_1 A Y VDD
+ VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A Y 6.266e-17
.ends crow8_inv_1
