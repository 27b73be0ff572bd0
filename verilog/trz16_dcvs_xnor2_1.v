// Dual-rail XNOR2 of the trz16 library, drive 1, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_dcvs_xnor2_1 (
    input  A,
    input  A_N,
    input  B,
    input  B_N,
    output Y,
    output Y_N
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    wire legal = (A ^ A_N) & (B ^ B_N);
    wire function_value = ((A & B) | (~A & ~B));

    assign Y   = legal ?  function_value : 1'bx;
    assign Y_N = legal ? ~function_value : 1'bx;

    specify
        (A => Y) = (0.181, 0.295);
        (A => Y_N) = (0.181, 0.297);
        (A_N => Y) = (0.181, 0.295);
        (A_N => Y_N) = (0.181, 0.297);
        (B => Y) = (0.203, 0.368);
        (B => Y_N) = (0.203, 0.367);
        (B_N => Y) = (0.203, 0.368);
        (B_N => Y_N) = (0.203, 0.367);
    endspecify

endmodule
