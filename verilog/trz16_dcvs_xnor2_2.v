// Dual-rail XNOR2 of the trz16 library, drive 2, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_dcvs_xnor2_2 (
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
        (A => Y) = (0.141, 0.224);
        (A => Y_N) = (0.141, 0.228);
        (A_N => Y) = (0.141, 0.224);
        (A_N => Y_N) = (0.141, 0.228);
        (B => Y) = (0.155, 0.279);
        (B => Y_N) = (0.155, 0.280);
        (B_N => Y) = (0.155, 0.279);
        (B_N => Y_N) = (0.155, 0.280);
    endspecify

endmodule
