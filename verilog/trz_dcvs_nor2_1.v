// Dual-rail NOR2 of the trz library, drive 1, written by trenza views --verilog with the delays of trz__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz_dcvs_nor2_1 (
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
    wire function_value = ~(A | B);

    assign Y   = legal ?  function_value : 1'bx;
    assign Y_N = legal ? ~function_value : 1'bx;

    specify
        (A => Y) = (0.187, 0.245);
        (A => Y_N) = (0.150, 0.299);
        (A_N => Y) = (0.187, 0.245);
        (A_N => Y_N) = (0.150, 0.299);
        (B => Y) = (0.181, 0.266);
        (B => Y_N) = (0.150, 0.294);
        (B_N => Y) = (0.181, 0.266);
        (B_N => Y_N) = (0.150, 0.294);
    endspecify

endmodule
