* written here as a test case: a handed cell whose second PMOS is drawn in an NWell island that no
* tap reaches; its schematic names the bulk VDD, as LVS gives an untied well the schematic's body net
.subckt island A Y Z VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
