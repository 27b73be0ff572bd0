* trz_dcvs_xnor2_2 with two fingers for every device, flat, in the form of an extracted netlist
.subckt trz_dcvs_xnor2_2 A A_N B B_N VGND VNB VPB VPWR Y Y_N
X0 X1_M1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X1 VGND B X1_M1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.17 ps=1.82 w=0.65 l=0.15
X2 X1_M2 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X3 VGND B_N X1_M2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.17 ps=1.82 w=0.65 l=0.15
X4 X1_Q_N A X1_M1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X5 X1_M1 A X1_Q_N VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X6 X1_Q_N A_N X1_M2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X7 X1_M2 A_N X1_Q_N VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X8 X1_Q A X1_M2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X9 X1_M2 A X1_Q VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X10 X1_Q A_N X1_M1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X11 X1_M1 A_N X1_Q VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X12 X1_Q X1_Q_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X13 VPWR X1_Q_N X1_Q VPB sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.36 as=0.06 ps=0.7 w=0.42 l=0.15
X14 X1_Q_N X1_Q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X15 VPWR X1_Q X1_Q_N VPB sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.36 as=0.06 ps=0.7 w=0.42 l=0.15
X16 Y X1_Q_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X17 VGND X1_Q_N Y VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X18 Y X1_Q_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X19 VPWR X1_Q_N Y VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X20 Y_N X1_Q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X21 VGND X1_Q Y_N VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X22 Y_N X1_Q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X23 VPWR X1_Q Y_N VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 X1_Q X1_Q_N 1.2e-16
Cw1 Y Y_N 3.1e-17 $ **FLOATING
.ends trz_dcvs_xnor2_2
