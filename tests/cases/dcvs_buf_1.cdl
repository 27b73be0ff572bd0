.SUBCKT dcvs_buf_1 A A_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
XMA Q_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMAN Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS dcvs_buf_1

.SUBCKT trz16_dcvs_buf_1 A A_N VGND VNB VPB VPWR X X_N
X1 A A_N VGND VNB VPB VPWR X X_N dcvs_buf_1
.ENDS trz16_dcvs_buf_1
