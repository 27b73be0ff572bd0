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
        (A1 => X) = (0.168, 0.387);
        (A1 => X_N) = (0.178, 0.305);
        (A1_N => X) = (0.168, 0.387);
        (A1_N => X_N) = (0.178, 0.305);
        (A2 => X) = (0.164, 0.421);
        (A2 => X_N) = (0.177, 0.300);
        (A2_N => X) = (0.164, 0.421);
        (A2_N => X_N) = (0.177, 0.300);
        (B1 => X) = (0.168, 0.409);
        (B1 => X_N) = (0.194, 0.382);
        (B1_N => X) = (0.168, 0.409);
        (B1_N => X_N) = (0.194, 0.382);
        (B2 => X) = (0.164, 0.446);
        (B2 => X_N) = (0.193, 0.380);
        (B2_N => X) = (0.164, 0.446);
        (B2_N => X_N) = (0.193, 0.380);
        (C1 => X) = (0.137, 0.447);
        (C1 => X_N) = (0.193, 0.385);
        (C1_N => X) = (0.137, 0.447);
        (C1_N => X_N) = (0.193, 0.385);
    endspecify

endmodule
