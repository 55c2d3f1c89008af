* ports of the cells that the tests of benches/fa15_cold.tcl connect
.subckt crow8_fa15_1 A B CI S CO VDD VSS
.ends
.subckt crow8_buf_1 A X VDD VSS
.ends
