module slice4 (c0_x1, c0_x2, c0_x3, c0_x4, c0_sum, c0_carry
  input c0_x1, c0_x2, c0_x3, c0_x4;
  output c0_sum, c0_carry;
  trz16_inv_4 c0_inv1 (.A(c0_x1), .Y(c0_x1_n);
  trz16_dcvs_oa22_2 c0_oa22_carry (.A1(c0_x1), .A1_N(c0_x1_n), .X(c0_carry)
endmodule
