* The wells of the macro are tied inside by its taps, so VPB and VNB of every cell are VPWR and VGND.

.SUBCKT trz16_cmp42_orig X1 X1_N X2 X2_N X3 X3_N X4 X4_N Carry Carry_N Sum Sum_N VGND VPWR
*.PININFO X1:I X1_N:I X2:I X2_N:I X3:I X3_N:I X4:I X4_N:I Carry:O Carry_N:O Sum:O Sum_N:O VGND:B VPWR:B
* CARRY, FORM (4), THE NOR OF TWO NORS
XNOR12 X1 X1_N X2 X2_N VGND VGND VPWR VPWR NOR12 NOR12_N trz16_dcvs_nor2_2
XNOR34 X3 X3_N X4 X4_N VGND VGND VPWR VPWR NOR34 NOR34_N trz16_dcvs_nor2_2
XCARRY NOR12 NOR12_N NOR34 NOR34_N VGND VGND VPWR VPWR Carry Carry_N trz16_dcvs_nor2_2

* SUM, FORM (5), THE OR OF TWO XNORS, READ FROM Y_N OF A NOR2
XXNOR12 X1 X1_N X2 X2_N VGND VGND VPWR VPWR XNOR12 XNOR12_N trz16_dcvs_xnor2_2
XXNOR34 X3 X3_N X4 X4_N VGND VGND VPWR VPWR XNOR34 XNOR34_N trz16_dcvs_xnor2_2
XSUM XNOR12 XNOR12_N XNOR34 XNOR34_N VGND VGND VPWR VPWR Sum_N Sum trz16_dcvs_nor2_2

* TAPS
XTAP0 VGND VPWR trz16_tap_1
XTAP1 VGND VPWR trz16_tap_1
.ENDS trz16_cmp42_orig
