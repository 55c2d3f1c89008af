* written here as a test case: a tap that ties well to VDD and sub! to VSS
.subckt tap VDD VSS
XRwell VDD well ntap1 R=362.2 w=0.54e-6 l=0.64e-6
XRsub VSS sub! ptap1 R=362.2 w=0.54e-6 l=0.64e-6
.ends
