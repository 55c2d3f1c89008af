* written here as a test case: a kit resistor from the input to the output
.subckt resistor A Y VDD VSS
XR1 A Y sub! rppd w=0.5e-6 l=1e-6
.ends
