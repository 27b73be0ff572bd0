// Dual-rail AO221 of the trz library, drive 1, written by trenza views --verilog with the delays of trz__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz_dcvs_ao221_1 (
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
        (A1 => X) = (0.185, 0.400);
        (A1 => X_N) = (0.195, 0.312);
        (A1_N => X) = (0.185, 0.400);
        (A1_N => X_N) = (0.195, 0.312);
        (A2 => X) = (0.182, 0.437);
        (A2 => X_N) = (0.194, 0.309);
        (A2_N => X) = (0.182, 0.437);
        (A2_N => X_N) = (0.194, 0.309);
        (B1 => X) = (0.185, 0.414);
        (B1 => X_N) = (0.207, 0.377);
        (B1_N => X) = (0.185, 0.414);
        (B1_N => X_N) = (0.207, 0.377);
        (B2 => X) = (0.182, 0.451);
        (B2 => X_N) = (0.207, 0.376);
        (B2_N => X) = (0.182, 0.451);
        (B2_N => X_N) = (0.207, 0.376);
        (C1 => X) = (0.152, 0.459);
        (C1 => X_N) = (0.211, 0.398);
        (C1_N => X) = (0.152, 0.459);
        (C1_N => X_N) = (0.211, 0.398);
    endspecify

endmodule
