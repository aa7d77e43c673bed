`timescale 1ns / 1ps
module tb;
    reg A = 0, B = 0, C = 0, D = 0;
    wire X;
    realtime start;
    integer state;
    almon__errmerge4_1 dut (.A(A), .B(B), .C(C), .D(D), .X(X));
    initial begin
        for (state = 0; state < 16; state = state + 1) begin
            {A, B, C, D} = state;
            #5 $display("state %0d X=%b", state, X);
        end
        {A, B, C, D} = 0;
        #5 start = $realtime;
        A = 1;
        @(posedge X) $display("A rise %.3f", $realtime - start);
        #5 start = $realtime;
        A = 0;
        @(negedge X) $display("A fall %.3f", $realtime - start);
        $finish;
    end
endmodule
