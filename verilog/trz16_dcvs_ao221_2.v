// Dual-rail AO221, drive 2; both outputs go to x while a rail pair is equal.
`timescale 1ns / 1ps

module trz16_dcvs_ao221_2 (
    input  A1,
    input  A1_N,
    input  A2,
    input  A2_N,
    input  B1,
    input  B1_N,
    input  B2,
    input  B2_N,
    input  C1,
    input  C1_N,
    output X,
    output X_N
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    wire legal = (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N) & (B2 ^ B2_N) & (C1 ^ C1_N);
    wire function_value = A1 & A2 | B1 & B2 | C1;

    assign X   = legal ?  function_value : 1'bx;
    assign X_N = legal ? ~function_value : 1'bx;

endmodule
