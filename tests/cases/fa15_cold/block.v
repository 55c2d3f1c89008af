module block (fa15_a, fa15_b, fa15_carry_in, fa15_sum, fa15_carry_out, other);
  input [3:0] fa15_a;
  input [3:0] fa15_b;
  input fa15_carry_in;
  output [3:0] fa15_sum;
  output fa15_carry_out;
  output other;
  wire [3:0] fa15_carry;
  crow8_buf_1 fa15_buffer_carry_in (.A(fa15_carry_in), .X(fa15_carry[0]));
  crow8_fa15_1 fa15_bit_0 (.A(fa15_a[0]), .B(fa15_b[0]), .CI(fa15_carry[0]), .S(fa15_sum[0]), .CO(fa15_carry[1]));
  crow8_fa15_1 fa15_bit_1 (.A(fa15_a[1]), .B(fa15_b[1]), .CI(fa15_carry[1]), .S(fa15_sum[1]), .CO(fa15_carry[2]));
  crow8_fa15_1 fa15_bit_2 (.A(fa15_a[2]), .B(fa15_b[2]), .CI(fa15_carry[2]), .S(fa15_sum[2]), .CO(fa15_carry[3]));
  crow8_fa15_1 fa15_bit_3 (.A(fa15_a[3]), .B(fa15_b[3]), .CI(fa15_carry[3]), .S(fa15_sum[3]), .CO(fa15_carry_out));
  crow8_inv_1 other_inverter (.A(fa15_carry_out), .Y(other));
endmodule
