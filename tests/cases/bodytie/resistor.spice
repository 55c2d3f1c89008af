* written here as a test case: a device that bodytie does not know
.subckt resistor A Y VDD VSS
XR1 A Y rppd w=0.5e-6 l=1e-6
.ends
