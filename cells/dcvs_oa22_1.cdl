.SUBCKT dcvs_oa22_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* TRUE TREE
XMA1 Q_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA2 Q_N A2 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1 N1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB2 N1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* COMPLEMENTARY TREE
XMA1N Q A1_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA2N M1 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1N Q B1_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB2N M2 B2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS dcvs_oa22_1

.SUBCKT trz_dcvs_oa22_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N dcvs_oa22_1
.ENDS trz_dcvs_oa22_1

.SUBCKT trz16_dcvs_oa22_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N dcvs_oa22_1
.ENDS trz16_dcvs_oa22_1
