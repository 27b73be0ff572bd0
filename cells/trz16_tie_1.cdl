* Each output is driven through a device, and each gate is held by the other output.
.SUBCKT trz16_tie_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:B VNB:B VPB:B VPWR:B HI:O LO:O
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=1
.ENDS trz16_tie_1
