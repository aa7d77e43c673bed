// Two-stage 8-bit adder whose result and valid registers are almon error flops, with their ERR merged into one kit register.
module almon_block (
    input clk,
    input [7:0] a,
    input [7:0] b,
    input valid,
    output [8:0] sum,
    output valid_out,
    output err
);
    reg [7:0] a_q;
    reg [7:0] b_q;
    reg valid_q;
    reg err_q;
    wire [8:0] total = a_q + b_q;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        valid_q <= valid;
    end

`ifdef KIT_REGISTERS
    genvar i;
    generate
        for (i = 0; i < 9; i = i + 1) begin : result
            sky130_fd_sc_hd__dfxtp_1 register (.CLK(clk), .D(total[i]), .Q(sum[i]));
        end
    endgenerate
    sky130_fd_sc_hd__dfxtp_1 valid_register (.CLK(clk), .D(valid_q), .Q(valid_out));
    assign err = 1'b0;
`else
    // RESULT AND VALID REGISTERS
    // valid_q reaches its almon flop with no logic between, the shortest path
    // that hold repair must pad to the window close.
    wire [9:0] flag;
    genvar i;
    generate
        for (i = 0; i < 9; i = i + 1) begin : result
            almon__shadowff_1 register (.CLK(clk), .D(total[i]), .Q(sum[i]), .ERR(flag[i]));
        end
    endgenerate
    almon__shadowff_1 valid_register (.CLK(clk), .D(valid_q), .Q(valid_out), .ERR(flag[9]));

    // ERR TREE
    wire [1:0] group;
    wire any;
    almon__errmerge4_1 merge_low (.A(flag[0]), .B(flag[1]), .C(flag[2]), .D(flag[3]), .X(group[0]));
    almon__errmerge4_1 merge_high (.A(flag[4]), .B(flag[5]), .C(flag[6]), .D(flag[7]), .X(group[1]));
    almon__errmerge4_1 merge_all (.A(group[0]), .B(group[1]), .C(flag[8]), .D(flag[9]), .X(any));

    always @(posedge clk) err_q <= any;
    assign err = err_q;
`endif
endmodule
