* written here as a test case: a tapless cell with lower-case rails, whose well and substrate nets
* the tap ties in upper case
.subckt tapless_lower A Y vdd vss
XMP Y A vdd WELL sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A vss SUB! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
