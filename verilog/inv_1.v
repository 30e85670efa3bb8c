// ==============================================================================
// inv_1.v   model of inv_1
// ==============================================================================
// Written by `make views` (shareddiff/views/verilog.py) from
// build/lib/shareddiff__tt_025C_1v80.lib; the specify delays are
// its tables at the middle grid point.

`timescale 1ns / 1ps
`celldefine

primitive inv_1_Y (Y, A);
    output Y;
    input A;
    table
    // A : Y
       0 : 1;
       1 : 0;
    endtable
endprimitive

module inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    inv_1_Y y_function (Y, A);
    specify
        (A => Y) = (0.085328, 0.050825);
    endspecify
endmodule
`endcelldefine
