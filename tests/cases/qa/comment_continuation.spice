* written here as a test case: a comment line between a MOS line and its continuation, which
* ngspice joins across the comment
.subckt comment_continuation A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD
* pull-up
+ sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
