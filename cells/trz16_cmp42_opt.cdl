* The wells of the macro are tied inside by its tap, so VPB and VNB of every cell are VPWR and VGND.

.SUBCKT trz16_cmp42_opt X1 X1_N X2 X2_N X3 X3_N X4 X4_N Carry Carry_N Sum Sum_N VGND VPWR
*.PININFO X1:I X1_N:I X2:I X2_N:I X3:I X3_N:I X4:I X4_N:I Carry:O Carry_N:O Sum:O Sum_N:O VGND:B VPWR:B
* CARRY, EQ. (7)
XCARRY X1 X1_N X2 X2_N X3 X3_N X4 X4_N VGND VGND VPWR VPWR Carry Carry_N trz16_dcvs_oa22_2

* SUM, EQ. (8), WITH C1 ON CARRY_N
XSUM X1 X1_N X2 X2_N X3 X3_N X4 X4_N Carry_N Carry VGND VGND VPWR VPWR Sum Sum_N trz16_dcvs_ao221_2

* TAP
XTAP VGND VPWR trz16_tap_1
.ENDS trz16_cmp42_opt
