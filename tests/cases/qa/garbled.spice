* written here as a test case: a MOS line cut short
.subckt garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A sg13_lv_pmos w=1.12u
.ends
