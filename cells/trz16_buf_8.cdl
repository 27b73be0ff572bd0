* The output stage is four fingers of each device, 5.2 um of nfet and 8.0 um of pfet, as the kit's buf_8.
.SUBCKT trz16_buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMN1 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=1
XMP1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=1
XMN2 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=4
XMP2 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=4
.ENDS trz16_buf_8
