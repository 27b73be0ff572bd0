* Drive 4 of ao221, written directly: every device of the drive-1 cell four times as wide. Each 4.0 um tree device
* stands in two columns, so the internal nodes N1, N2, M1 and M2 each have a copy in both and match only where
* the copies are strapped.
.SUBCKT dcvs_ao221_4 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I C1:I C1_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* TRUE TREE
XMA1 Q_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMB1 Q_N B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMB2 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMC1 Q_N C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8

* COMPLEMENTARY TREE
XMA1N Q A1_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMA2N Q A2_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMB1N M1 B1_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMB2N M1 B2_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XMC1N M2 C1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
.ENDS dcvs_ao221_4

.SUBCKT trz16_dcvs_ao221_4 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I C1:I C1_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N dcvs_ao221_4
.ENDS trz16_dcvs_ao221_4
