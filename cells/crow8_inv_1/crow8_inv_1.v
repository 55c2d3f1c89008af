`timescale 1ns/10ps
`celldefine
module crow8_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
`endcelldefine
