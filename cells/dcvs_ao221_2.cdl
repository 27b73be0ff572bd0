.SUBCKT dcvs_ao221_2 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I C1:I C1_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* Every tree device has two 0.5 um fingers for each step of drive, so that the three-high complementary
* path holds its node under the specification's contention limit with the fs models.
* TRUE TREE
XMA1 Q_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMB1 Q_N B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMB2 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMC1 Q_N C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4

* COMPLEMENTARY TREE
XMA1N Q A1_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMA2N Q A2_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMB1N M1 B1_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMB2N M1 B2_N M2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XMC1N M2 C1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
.ENDS dcvs_ao221_2

.SUBCKT trz_dcvs_ao221_2 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I C1:I C1_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N dcvs_ao221_2
.ENDS trz_dcvs_ao221_2

.SUBCKT trz16_dcvs_ao221_2 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I C1:I C1_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N dcvs_ao221_2
.ENDS trz16_dcvs_ao221_2
