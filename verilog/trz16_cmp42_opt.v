// Optimized Momeni 4:2 compressor, eqs. (7) and (8), a macro of the trz16 library, written by python -m trenza.block from block/trz16_cmp42_opt.toml.
`timescale 1ns / 1ps

module trz16_cmp42_opt (
    input  X1,
    input  X1_N,
    input  X2,
    input  X2_N,
    input  X3,
    input  X3_N,
    input  X4,
    input  X4_N,
    output Carry,
    output Carry_N,
    output Sum,
    output Sum_N
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND
`endif
);

    wire legal = (X1 ^ X1_N) & (X2 ^ X2_N) & (X3 ^ X3_N) & (X4 ^ X4_N);
    wire carry_value = ((X1 | X2) & (X3 | X4));
    wire sum_value = (((X1 & X2) | (X3 & X4)) | ~((X1 | X2) & (X3 | X4)));

    assign Carry   = legal ?  carry_value : 1'bx;
    assign Carry_N = legal ? ~carry_value : 1'bx;
    assign Sum     = legal ?  sum_value : 1'bx;
    assign Sum_N   = legal ? ~sum_value : 1'bx;

endmodule
