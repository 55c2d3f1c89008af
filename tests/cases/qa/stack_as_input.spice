* written here as a test case: an inverter, and a clocked inverter whose output Z the PININFO marks
* as an input; Z meets the rails only through the inner nodes of its stacks
.subckt stack_as_input A EN EN_B Y Z VDD VSS
*.PININFO A:I EN:I EN_B:I Y:O Z:I VDD:B VSS:B
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 p EN_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 Z A p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Z A n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
