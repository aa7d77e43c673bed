// Two error flops whose ERR outputs are merged into a kit register.
module err_path (clk, d0, d1, q0, q1, err);
    input clk, d0, d1;
    output q0, q1, err;
    wire err0, err1, merged;
    almon__shadowff_1 flop0 (.CLK(clk), .D(d0), .Q(q0), .ERR(err0));
    almon__shadowff_1 flop1 (.CLK(clk), .D(d1), .Q(q1), .ERR(err1));
    sky130_fd_sc_hd__or2_1 merge (.A(err0), .B(err1), .X(merged));
    sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(merged), .Q(err));
endmodule
