* Inverters whose ports do not match the inverter's function: one port too many, one too few.
.SUBCKT trz16_inv_4 A VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=2
.ENDS trz16_inv_4

.SUBCKT trz16_inv_2 A VGND VPB VPWR Y
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ENDS trz16_inv_2
