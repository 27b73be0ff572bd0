// Dual-rail OA22 of the trz16 library, drive 1, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_dcvs_oa22_1 (
    input  A1,
    input  A1_N,
    input  A2,
    input  A2_N,
    input  B1,
    input  B1_N,
    input  B2,
    input  B2_N,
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

    wire legal = (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N) & (B2 ^ B2_N);
    wire function_value = ((A1 | A2) & (B1 | B2));

    assign X   = legal ?  function_value : 1'bx;
    assign X_N = legal ? ~function_value : 1'bx;

    specify
        (A1 => X) = (0.201, 0.336);
        (A1 => X_N) = (0.213, 0.348);
        (A1_N => X) = (0.201, 0.336);
        (A1_N => X_N) = (0.213, 0.348);
        (A2 => X) = (0.201, 0.331);
        (A2 => X_N) = (0.209, 0.373);
        (A2_N => X) = (0.201, 0.331);
        (A2_N => X_N) = (0.209, 0.373);
        (B1 => X) = (0.204, 0.377);
        (B1 => X_N) = (0.212, 0.352);
        (B1_N => X) = (0.204, 0.377);
        (B1_N => X_N) = (0.212, 0.352);
        (B2 => X) = (0.201, 0.367);
        (B2 => X_N) = (0.206, 0.369);
        (B2_N => X) = (0.201, 0.367);
        (B2_N => X_N) = (0.206, 0.369);
    endspecify

endmodule
