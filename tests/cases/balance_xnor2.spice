* trz_dcvs_xnor2_1, flat, in the form of a Magic extraction with parasitics = "c"
.subckt trz_dcvs_xnor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
X0 x1_m1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X1 x1_m2 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X2 x1_q_n A x1_m1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X3 x1_q_n A_N x1_m2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X4 x1_q A x1_m2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X5 x1_q A_N x1_m1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X6 x1_q x1_q_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X7 x1_q_n x1_q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X8 Y x1_q_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X9 Y x1_q_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X10 Y_N x1_q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X11 Y_N x1_q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A A_N 4.7e-16
Cw1 VNB VPB 3.1e-15
Cw2 A x1_q 1e-16
Cw3 A_N x1_q_n 1.2e-16
Cw4 VGND x1_q 4e-16
Cw5 VGND x1_q_n 5.5e-16
Cw6 VPB x1_q 6e-16
Cw7 VPB x1_q_n 0.7f
Cw8 VPWR x1_q 3e-16
Cw9 VPWR x1_q_n 3.5e-16
Cw10 x1_m1 x1_q 8e-17
Cw11 x1_m2 x1_q_n 9e-17
Cw12 x1_q x1_q_n 0.25fF
Cw13 Y_N x1_q 9e-17
Cw14 Y x1_q_n 1e-16
Cw15 x1_q_n 0 1.4e-16
Cw16 VGND Y 1.3e-16
Cw17 VNB Y 1.9e-16
Cw18 VPWR Y 1.4e-16
Cw19 Y Y_N 3e-17 $ **FLOATING
Cw20 VGND Y_N 1.3e-16
Cw21 VNB Y_N 2e-16
Cw22 VPWR Y_N 1.4e-16
Cw23 VPB Y_N 1.2e-16
.ends trz_dcvs_xnor2_1
