* The filler holds no device and ties neither well.

.SUBCKT trz16_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS trz16_fill_1
