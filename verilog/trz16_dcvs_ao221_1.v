// Dual-rail AO221 of the trz16 library, drive 1, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_dcvs_ao221_1 (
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
    wire function_value = (((A1 & A2) | (B1 & B2)) | C1);

    assign X   = legal ?  function_value : 1'bx;
    assign X_N = legal ? ~function_value : 1'bx;

    specify
        (A1 => X) = (0.174, 0.380);
        (A1 => X_N) = (0.187, 0.309);
        (A1_N => X) = (0.174, 0.380);
        (A1_N => X_N) = (0.187, 0.309);
        (A2 => X) = (0.171, 0.415);
        (A2 => X_N) = (0.186, 0.306);
        (A2_N => X) = (0.171, 0.415);
        (A2_N => X_N) = (0.186, 0.306);
        (B1 => X) = (0.173, 0.389);
        (B1 => X_N) = (0.195, 0.371);
        (B1_N => X) = (0.173, 0.389);
        (B1_N => X_N) = (0.195, 0.371);
        (B2 => X) = (0.170, 0.424);
        (B2 => X_N) = (0.195, 0.367);
        (B2_N => X) = (0.170, 0.424);
        (B2_N => X_N) = (0.195, 0.367);
        (C1 => X) = (0.148, 0.426);
        (C1 => X_N) = (0.197, 0.391);
        (C1_N => X) = (0.148, 0.426);
        (C1_N => X_N) = (0.197, 0.391);
    endspecify

endmodule
