* a two-input cell with one inner net, for the deck tests of held starts
.subckt weak A B X VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends weak
