// Inverter of the trz16 library, drive 4.
`timescale 1ns / 1ps

module trz16_inv_4 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = ~A;

endmodule
