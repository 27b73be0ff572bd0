.SUBCKT trz16_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=2
.ENDS trz16_inv_4
