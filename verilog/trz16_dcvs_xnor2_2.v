// Dual-rail XNOR2, drive 2; both outputs go to x while a rail pair is equal.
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

    assign Y   = legal ? ~(A ^ B) : 1'bx;
    assign Y_N = legal ?  (A ^ B) : 1'bx;

endmodule
