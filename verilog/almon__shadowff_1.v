// Functional model of almon__shadowff_1, a flip-flop with a shadow-latch error flag.
`timescale 1ns / 1ps

module almon__shadowff_1 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  CLK,
    input  D,
    output reg Q,
    output reg ERR
);

    // ERR is cleared by every rising edge, since on-time data raises no error
    always @(posedge CLK) begin
        Q   <= D;
        ERR <= 1'b0;
    end

endmodule
