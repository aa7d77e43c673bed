// Timed model of almon__shadowff_1, a D flop whose ERR flags D moving inside the window.
`timescale 1ns / 1ps
`celldefine
module almon__shadowff_1 (CLK, D, Q, ERR
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input CLK;
    input D;
    output Q;
    output ERR;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    specparam t_setup = 0.185;
    specparam t_hold = 0.49296875;

    reg IQ;
    reg IERR;
    reg notifier;
    realtime clock_time;
    realtime data_time;

    initial begin
        IQ = 1'b0;
        IERR = 1'b1;
        clock_time = -1.0e9;
        data_time = -1.0e9;
    end

    // Icarus Verilog skips timing checks, so the window is also checked here.
    always @(posedge CLK) begin
        IQ <= D;
        IERR <= ($realtime - data_time < t_setup);
        clock_time = $realtime;
    end

    always @(D) begin
        data_time = $realtime;
        if ($realtime - clock_time < t_hold) IERR <= 1'b1;
    end

    always @(notifier) IERR <= 1'b1;

    buf (Q, IQ);
    buf (ERR, IERR);

    specify
        (posedge CLK => (Q +: D)) = (0.5011520358, 0.4273956223);
        (posedge CLK => (ERR +: 1'b0)) = (1.1749600242, 0.3172716507);
        $setuphold(posedge CLK, D, t_setup, t_hold, notifier);
    endspecify
endmodule
`endcelldefine
