// Buffer of the trz16 library, drive 8, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_buf_8 (
    input  A,
    output X
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign X = A;

    specify
        (A => X) = (0.121, 0.150);
    endspecify

endmodule
