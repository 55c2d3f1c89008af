* written here as a test case: an inverter with lower-case rails
.subckt lower_rails A Y vdd vss
*.PININFO A:I Y:O vdd:B vss:B
XMP Y A vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
