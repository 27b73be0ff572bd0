* The substrate tap ties VNB to VGND and the well tap ties VPB to VPWR inside the cell.

.SUBCKT trz16_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS trz16_tap_1
