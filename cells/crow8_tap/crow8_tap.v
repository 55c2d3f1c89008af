`timescale 1ns/10ps
`celldefine
module crow8_tap ();
endmodule
`endcelldefine
