// ==============================================================================
// celem2rn_1.v   model of celem2rn_1
// ==============================================================================
// Written by `make views` (shareddiff/views/verilog.py) from
// build/lib/shareddiff__tt_025C_1v80.lib; the specify delays are
// its tables at the middle grid point.

`timescale 1ns / 1ps
`celldefine

primitive celem2rn_1_Q (Q, A, B, RN);
    output Q;
    reg Q;
    input A;
    input B;
    input RN;
    table
    // A B RN : Q : Q+
       0 0 0 : ? : 0;
       0 0 1 : ? : 0;
       0 0 x : ? : 0;
       0 1 0 : ? : 0;
       0 1 1 : ? : -;
       0 1 x : 0 : 0;
       0 x 0 : ? : 0;
       0 x 1 : 0 : 0;
       0 x x : 0 : 0;
       1 0 0 : ? : 0;
       1 0 1 : ? : -;
       1 0 x : 0 : 0;
       1 1 0 : ? : 0;
       1 1 1 : ? : 1;
       1 x 0 : ? : 0;
       1 x 1 : 1 : 1;
       x 0 0 : ? : 0;
       x 0 1 : 0 : 0;
       x 0 x : 0 : 0;
       x 1 0 : ? : 0;
       x 1 1 : 1 : 1;
       x x 0 : ? : 0;
    endtable
endprimitive

module celem2rn_1 (
    Q, A, B, RN
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input A;
    input B;
    input RN;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    celem2rn_1_Q q_function (Q, A, B, RN);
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
        followed_A = Q === A || Q === 1'bx || RN === 1'b0;
    end
    always @(B) begin
        if (!followed_B) begin
            notifier = !notifier;
            $display("%m: at %t B moved again before Q followed it", $time);
        end
        followed_B = Q === B || Q === 1'bx || RN === 1'b0;
    end
    always @(Q) begin
        if (Q === A) followed_A = 1'b1;
        if (Q === B) followed_B = 1'b1;
    end
    always @(RN) begin
        followed_A = 1'b1;
        followed_B = 1'b1;
    end
    wire race_RN_A = (B === 1'b1);
    wire race_RN_B = (A === 1'b1);
`ifdef __ICARUS__
    // Recovery and removal
    real A_fell_against_RN, B_fell_against_RN, RN_rose;
    initial begin
        A_fell_against_RN = -1.0e9;
        B_fell_against_RN = -1.0e9;
        RN_rose = -1.0e9;
    end
    always @(posedge RN) begin
        RN_rose = $realtime;
        if (A_fell_against_RN - RN_rose > 0.109000 && A_fell_against_RN - RN_rose < 0.118000) begin
            notifier = !notifier;
            $display("%m: at %t RN rose at a lead of %.3f ns on A falling, inside its recovery of 0.118 ns and removal of -0.109 ns", $time, A_fell_against_RN - RN_rose);
        end
        if (B_fell_against_RN - RN_rose > 0.120000 && B_fell_against_RN - RN_rose < 0.132000) begin
            notifier = !notifier;
            $display("%m: at %t RN rose at a lead of %.3f ns on B falling, inside its recovery of 0.132 ns and removal of -0.120 ns", $time, B_fell_against_RN - RN_rose);
        end
    end
    always @(negedge A) begin
        A_fell_against_RN = -1.0e9;
        if (race_RN_A) begin
            A_fell_against_RN = $realtime;
            if (A_fell_against_RN - RN_rose > 0.109000 && A_fell_against_RN - RN_rose < 0.118000) begin
                notifier = !notifier;
                $display("%m: at %t RN rose at a lead of %.3f ns on A falling, inside its recovery of 0.118 ns and removal of -0.109 ns", $time, A_fell_against_RN - RN_rose);
            end
        end
    end
    always @(negedge B) begin
        B_fell_against_RN = -1.0e9;
        if (race_RN_B) begin
            B_fell_against_RN = $realtime;
            if (B_fell_against_RN - RN_rose > 0.120000 && B_fell_against_RN - RN_rose < 0.132000) begin
                notifier = !notifier;
                $display("%m: at %t RN rose at a lead of %.3f ns on B falling, inside its recovery of 0.132 ns and removal of -0.120 ns", $time, B_fell_against_RN - RN_rose);
            end
        end
    end
`endif
    specify
        (A => Q) = (0.208972, 0.247134);
        (B => Q) = (0.216532, 0.242732);
        (RN => Q) = (0.209663, 0.525966);
        $recrem(posedge RN, negedge A &&& race_RN_A, 0.118000, -0.109000, notifier);
        $recrem(posedge RN, negedge B &&& race_RN_B, 0.132000, -0.120000, notifier);
    endspecify
endmodule
`endcelldefine
