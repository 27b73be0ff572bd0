// Dual-rail AO221 of the trz16 library, drive 2, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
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
    wire function_value = (((A1 & A2) | (B1 & B2)) | C1);

    assign X   = legal ?  function_value : 1'bx;
    assign X_N = legal ? ~function_value : 1'bx;

    specify
        (A1 => X) = (0.142, 0.303);
        (A1 => X_N) = (0.149, 0.241);
        (A1_N => X) = (0.142, 0.303);
        (A1_N => X_N) = (0.149, 0.241);
        (A2 => X) = (0.138, 0.337);
        (A2 => X_N) = (0.149, 0.238);
        (A2_N => X) = (0.138, 0.337);
        (A2_N => X_N) = (0.149, 0.238);
        (B1 => X) = (0.142, 0.310);
        (B1 => X_N) = (0.157, 0.301);
        (B1_N => X) = (0.142, 0.310);
        (B1_N => X_N) = (0.157, 0.301);
        (B2 => X) = (0.139, 0.348);
        (B2 => X_N) = (0.157, 0.299);
        (B2_N => X) = (0.139, 0.348);
        (B2_N => X_N) = (0.157, 0.299);
        (C1 => X) = (0.122, 0.345);
        (C1 => X_N) = (0.157, 0.327);
        (C1_N => X) = (0.122, 0.345);
        (C1_N => X_N) = (0.157, 0.327);
    endspecify

endmodule
