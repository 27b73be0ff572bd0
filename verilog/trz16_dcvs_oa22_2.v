// Dual-rail OA22 of the trz16 library, drive 2, written by trenza views --verilog with the delays of trz16__tt_025C_1v80.lib.
`timescale 1ns / 1ps

module trz16_dcvs_oa22_2 (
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
        (A1 => X) = (0.154, 0.249);
        (A1 => X_N) = (0.164, 0.263);
        (A1_N => X) = (0.154, 0.249);
        (A1_N => X_N) = (0.164, 0.263);
        (A2 => X) = (0.154, 0.244);
        (A2 => X_N) = (0.159, 0.286);
        (A2_N => X) = (0.154, 0.244);
        (A2_N => X_N) = (0.159, 0.286);
        (B1 => X) = (0.153, 0.284);
        (B1 => X_N) = (0.163, 0.261);
        (B1_N => X) = (0.153, 0.284);
        (B1_N => X_N) = (0.163, 0.261);
        (B2 => X) = (0.153, 0.278);
        (B2 => X_N) = (0.158, 0.283);
        (B2_N => X) = (0.153, 0.278);
        (B2_N => X_N) = (0.158, 0.283);
    endspecify

endmodule
