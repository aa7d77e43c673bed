// Eight almon__shadowff_1 with every pin wired to kit cells.
module quick (clk, d, q, err);
  input clk;
  input [7:0] d;
  output [7:0] q;
  output err;

  wire [7:0] data, state, error;
  wire [1:0] half;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      sky130_fd_sc_hd__buf_1 in (.A(d[i]), .X(data[i]));
      almon__shadowff_1 ff (.CLK(clk), .D(data[i]), .Q(state[i]), .ERR(error[i]));
      sky130_fd_sc_hd__inv_1 out (.A(state[i]), .Y(q[i]));
    end
  endgenerate

  sky130_fd_sc_hd__or4_1 merge0 (.A(error[0]), .B(error[1]), .C(error[2]), .D(error[3]), .X(half[0]));
  sky130_fd_sc_hd__or4_1 merge1 (.A(error[4]), .B(error[5]), .C(error[6]), .D(error[7]), .X(half[1]));
  sky130_fd_sc_hd__or2_1 merge2 (.A(half[0]), .B(half[1]), .X(err));
endmodule
