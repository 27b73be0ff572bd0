// Dual-rail XNOR2 of the trz library, drive 1, written by trenza views --verilog with the delays of trz__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz_dcvs_xnor2_1 (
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
        (A => Y) = (0.172, 0.276);
        (A => Y_N) = (0.170, 0.271);
        (A_N => Y) = (0.172, 0.276);
        (A_N => Y_N) = (0.170, 0.271);
        (B => Y) = (0.196, 0.351);
        (B => Y_N) = (0.194, 0.349);
        (B_N => Y) = (0.196, 0.351);
        (B_N => Y_N) = (0.194, 0.349);
    endspecify

endmodule
