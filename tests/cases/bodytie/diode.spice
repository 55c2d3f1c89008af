* written here as a test case: a diode, which bodytie cannot account for
.subckt diode A VDD VSS
XD1 VSS A dantenna w=0.78e-6 l=0.78e-6
.ends
