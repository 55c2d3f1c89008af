`timescale 1ns/10ps
`celldefine
module crow8_tie (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
