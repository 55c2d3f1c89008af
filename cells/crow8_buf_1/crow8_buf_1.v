`timescale 1ns/10ps
`celldefine
module crow8_buf_1 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
`endcelldefine
