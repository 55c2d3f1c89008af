`timescale 1ns/10ps
`celldefine
module crow8_fill_2 ();
endmodule
`endcelldefine
