* Drive 4 of oa22, written directly: every device of the drive-1 cell four times as wide. Each 2.6 um tree
* device stands in two columns, so the internal nodes N1, M1 and M2 each have a copy in both and match only where
* the copies are strapped.
.SUBCKT dcvs_oa22_4 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* TRUE TREE
XMA1 Q_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMA2 Q_N A2 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMB1 N1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMB2 N1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4

* COMPLEMENTARY TREE
XMA1N Q A1_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMA2N M1 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMB1N Q B1_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMB2N M2 B2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
.ENDS dcvs_oa22_4

.SUBCKT trz16_dcvs_oa22_4 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N dcvs_oa22_4
.ENDS trz16_dcvs_oa22_4
