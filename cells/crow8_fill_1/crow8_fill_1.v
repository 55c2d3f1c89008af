`timescale 1ns/10ps
`celldefine
module crow8_fill_1 ();
endmodule
`endcelldefine
