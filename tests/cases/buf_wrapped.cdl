* Two inverters in a subcircuit, wrapped once.
.SUBCKT stage IN OUT VGND VNB VPB VPWR
XMN1 mid IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 mid IN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 OUT mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP2 OUT mid VPWR VPB sky130_fd_pr__pfet_01v8
+ w=1.0 l=0.15 m=2
.ENDS stage

.SUBCKT trz16_buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
X1 A X VGND VNB VPB VPWR stage
.ENDS trz16_buf_2
