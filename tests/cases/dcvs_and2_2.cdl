.SUBCKT dcvs_and2_2 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* TRUE TREE
XMA Q_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2

* COMPLEMENTARY TREE
XMAN Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMBN Q B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2
.ENDS dcvs_and2_2

.SUBCKT trz16_dcvs_and2_2 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A A_N B B_N VGND VNB VPB VPWR X X_N dcvs_and2_2
.ENDS trz16_dcvs_and2_2

* The tap case retargeted, with no taps left.
.SUBCKT trz16_dcvs_and2_tap_2 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A A_N B B_N VGND VNB VPB VPWR X X_N dcvs_and2_2
.ENDS trz16_dcvs_and2_tap_2
