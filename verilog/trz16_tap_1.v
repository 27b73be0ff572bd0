// Tap cell of the trz16 library, no logic, written by trenza views --verilog.
`timescale 1ns / 1ps

module trz16_tap_1 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
endmodule
