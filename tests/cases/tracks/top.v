module top (input a, output y);
  crow8_inv_1 u (.A(a), .Y(y));
endmodule
