module kit_fa (input A, input B, input CI, output S, output CO);
  assign {CO, S} = A + B + CI;
endmodule
