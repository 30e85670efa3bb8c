// ==============================================================================
// celem2_1.v   model of celem2_1
// ==============================================================================
// Written by `make views` (shareddiff/views/verilog.py) from
// build/lib/shareddiff__tt_025C_1v80.lib; the specify delays are
// its tables at the middle grid point.

`timescale 1ns / 1ps
`celldefine

primitive celem2_1_Q (Q, A, B);
    output Q;
    reg Q;
    input A;
    input B;
    table
    // A B : Q : Q+
       0 0 : ? : 0;
       0 1 : ? : -;
       0 x : 0 : 0;
       1 0 : ? : -;
       1 1 : ? : 1;
       1 x : 1 : 1;
       x 0 : 0 : 0;
       x 1 : 1 : 1;
    endtable
endprimitive

module celem2_1 (
    Q, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    celem2_1_Q q_function (Q, A, B);
    // Self-timed discipline
    reg notifier;
    reg followed_A;
    reg followed_B;
    initial begin
        notifier = 1'b0;
        followed_A = 1'b1;
        followed_B = 1'b1;
    end
    always @(A) begin
        if (!followed_A) begin
            notifier = !notifier;
            $display("%m: at %t A moved again before Q followed it", $time);
        end
        followed_A = Q === A || Q === 1'bx;
    end
    always @(B) begin
        if (!followed_B) begin
            notifier = !notifier;
            $display("%m: at %t B moved again before Q followed it", $time);
        end
        followed_B = Q === B || Q === 1'bx;
    end
    always @(Q) begin
        if (Q === A) followed_A = 1'b1;
        if (Q === B) followed_B = 1'b1;
    end
    specify
        (A => Q) = (0.181243, 0.223760);
        (B => Q) = (0.190890, 0.221187);
    endspecify
endmodule
`endcelldefine
