* written here as a test case: a MOS capacitor on an input, so the cell has inputs and no output
.subckt no_output A VDD VSS
*.PININFO A:I VDD:B VSS:B
XMN VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
