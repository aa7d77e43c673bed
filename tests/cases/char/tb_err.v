`timescale 1ns / 1ps
module tb;
    reg CLK = 0;
    reg D = 0;
    wire Q, ERR;
    almon__shadowff_1 dut (.CLK(CLK), .D(D), .Q(Q), .ERR(ERR));
    always #2 CLK = ~CLK;
    initial begin
        // edges at 2, 6, 10 and 14 ns; D on time before 6, late after 10
        #3 D = 1;
        #5 $display("ontime Q=%b ERR=%b", Q, ERR);
        #2.1 D = 0;
        #1.9 $display("late Q=%b ERR=%b", Q, ERR);
        #4 $display("next Q=%b ERR=%b", Q, ERR);
        $finish;
    end
endmodule
