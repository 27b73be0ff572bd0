// Inverter of the trz16 library, drive 4, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_inv_4 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = ~A;

    specify
        (A => Y) = (0.077, 0.052);
    endspecify

endmodule
