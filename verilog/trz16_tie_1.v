// Tie cell of the trz16 library, drive 1, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_tie_1 (
    output HI,
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
