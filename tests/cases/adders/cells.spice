* written here as a test case
.subckt cell_one P Z VDD VSS
X0 Z P VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Z P VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 P Z 1e-16
.ends
.subckt cell_two Y P Q VDD VSS
X0 n1 P VSS VSS sg13_lv_nmos w=0.74u l=0.13u
+ ad=0.1p
X1 Y Q n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y P VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt group A S VDD VSS
x1 n7 A VDD VSS cell_one
x2 S A n7 VDD VSS cell_two
.ends
