.SUBCKT dcvs_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
* TRUE TREE
XMA Q_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* COMPLEMENTARY TREE
XMAN Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBN Q B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* LATCH
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUTS
XNX X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNXN X_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN X_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS dcvs_and2_1

.SUBCKT trz_dcvs_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
X1 A A_N B B_N VGND VNB VPB VPWR X X_N dcvs_and2_1
.ENDS trz_dcvs_and2_1

* The taps tie the bodies to the rails, so this wrapper has no VNB or VPB port,
* as in the kit's cells with taps of their own. The layout keeps its VNB and VPB
* labels, on the rails' nets, for the retargeter.
.SUBCKT trz_dcvs_and2_tap_1 A A_N B B_N VGND VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VPWR:B X:O X_N:O
X1 A A_N B B_N VGND VGND VPWR VPWR X X_N dcvs_and2_1
.ENDS trz_dcvs_and2_tap_1
