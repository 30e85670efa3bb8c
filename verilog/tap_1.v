// ==============================================================================
// tap_1.v   model of tap_1
// ==============================================================================
// Written by `make views` (shareddiff/views/verilog.py) from
// build/lib/shareddiff__tt_025C_1v80.lib; the specify delays are
// its tables at the middle grid point.

`timescale 1ns / 1ps
`celldefine

module tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VPWR;
`endif
endmodule
`endcelldefine
