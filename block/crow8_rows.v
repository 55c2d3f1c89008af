module crow8_rows (data_in, data_out, high, low);
  input [7:0] data_in;
  output [7:0] data_out;
  output [1:0] high;
  output [1:0] low;

  wire chain_0_0, chain_0_1, chain_0_2, chain_0_3;
  wire chain_1_0, chain_1_1, chain_1_2, chain_1_3;
  wire chain_2_0, chain_2_1, chain_2_2, chain_2_3;
  wire chain_3_0, chain_3_1, chain_3_2, chain_3_3;
  wire chain_4_0, chain_4_1, chain_4_2, chain_4_3;
  wire chain_5_0, chain_5_1, chain_5_2, chain_5_3;
  wire chain_6_0, chain_6_1, chain_6_2, chain_6_3;
  wire chain_7_0, chain_7_1, chain_7_2, chain_7_3;

  // input buffers
  crow8_buf_1 buffer_0 (.A(data_in[0]), .X(chain_0_0));
  crow8_buf_1 buffer_1 (.A(data_in[1]), .X(chain_1_0));
  crow8_buf_1 buffer_2 (.A(data_in[2]), .X(chain_2_0));
  crow8_buf_1 buffer_3 (.A(data_in[3]), .X(chain_3_0));
  crow8_buf_1 buffer_4 (.A(data_in[4]), .X(chain_4_0));
  crow8_buf_1 buffer_5 (.A(data_in[5]), .X(chain_5_0));
  crow8_buf_1 buffer_6 (.A(data_in[6]), .X(chain_6_0));
  crow8_buf_1 buffer_7 (.A(data_in[7]), .X(chain_7_0));

  // inverter chains
  crow8_inv_1 inverter_0_0 (.A(chain_0_0), .Y(chain_0_1));
  crow8_inv_1 inverter_0_1 (.A(chain_0_1), .Y(chain_0_2));
  crow8_inv_1 inverter_0_2 (.A(chain_0_2), .Y(chain_0_3));
  crow8_inv_1 inverter_0_3 (.A(chain_0_3), .Y(data_out[0]));

  crow8_inv_1 inverter_1_0 (.A(chain_1_0), .Y(chain_1_1));
  crow8_inv_1 inverter_1_1 (.A(chain_1_1), .Y(chain_1_2));
  crow8_inv_1 inverter_1_2 (.A(chain_1_2), .Y(chain_1_3));
  crow8_inv_1 inverter_1_3 (.A(chain_1_3), .Y(data_out[1]));

  crow8_inv_1 inverter_2_0 (.A(chain_2_0), .Y(chain_2_1));
  crow8_inv_1 inverter_2_1 (.A(chain_2_1), .Y(chain_2_2));
  crow8_inv_1 inverter_2_2 (.A(chain_2_2), .Y(chain_2_3));
  crow8_inv_1 inverter_2_3 (.A(chain_2_3), .Y(data_out[2]));

  crow8_inv_1 inverter_3_0 (.A(chain_3_0), .Y(chain_3_1));
  crow8_inv_1 inverter_3_1 (.A(chain_3_1), .Y(chain_3_2));
  crow8_inv_1 inverter_3_2 (.A(chain_3_2), .Y(chain_3_3));
  crow8_inv_1 inverter_3_3 (.A(chain_3_3), .Y(data_out[3]));

  crow8_inv_1 inverter_4_0 (.A(chain_4_0), .Y(chain_4_1));
  crow8_inv_1 inverter_4_1 (.A(chain_4_1), .Y(chain_4_2));
  crow8_inv_1 inverter_4_2 (.A(chain_4_2), .Y(chain_4_3));
  crow8_inv_1 inverter_4_3 (.A(chain_4_3), .Y(data_out[4]));

  crow8_inv_1 inverter_5_0 (.A(chain_5_0), .Y(chain_5_1));
  crow8_inv_1 inverter_5_1 (.A(chain_5_1), .Y(chain_5_2));
  crow8_inv_1 inverter_5_2 (.A(chain_5_2), .Y(chain_5_3));
  crow8_inv_1 inverter_5_3 (.A(chain_5_3), .Y(data_out[5]));

  crow8_inv_1 inverter_6_0 (.A(chain_6_0), .Y(chain_6_1));
  crow8_inv_1 inverter_6_1 (.A(chain_6_1), .Y(chain_6_2));
  crow8_inv_1 inverter_6_2 (.A(chain_6_2), .Y(chain_6_3));
  crow8_inv_1 inverter_6_3 (.A(chain_6_3), .Y(data_out[6]));

  crow8_inv_1 inverter_7_0 (.A(chain_7_0), .Y(chain_7_1));
  crow8_inv_1 inverter_7_1 (.A(chain_7_1), .Y(chain_7_2));
  crow8_inv_1 inverter_7_2 (.A(chain_7_2), .Y(chain_7_3));
  crow8_inv_1 inverter_7_3 (.A(chain_7_3), .Y(data_out[7]));

  // constant outputs
  crow8_tie tie_0 (.HI(high[0]), .LO(low[0]));
  crow8_tie tie_1 (.HI(high[1]), .LO(low[1]));
endmodule
