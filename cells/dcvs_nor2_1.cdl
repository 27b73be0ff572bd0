.SUBCKT dcvs_nor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
* TRUE TREE
XMAN Q_N A_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBN M1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* COMPLEMENTARY TREE
XMA Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUTS
XNX Y Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX Y Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNXN Y_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN Y_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS dcvs_nor2_1

.SUBCKT trz_dcvs_nor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
X1 A A_N B B_N VGND VNB VPB VPWR Y Y_N dcvs_nor2_1
.ENDS trz_dcvs_nor2_1

.SUBCKT trz16_dcvs_nor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
X1 A A_N B B_N VGND VNB VPB VPWR Y Y_N dcvs_nor2_1
.ENDS trz16_dcvs_nor2_1
