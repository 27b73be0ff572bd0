* trz_dcvs_xnor2_1, flat, in the form of a Magic extraction with parasitics = "rc": the same capacitance on each
* net as the "c" case, spread over pieces, and one capacitor between two pieces of x1_q_n
.subckt trz_dcvs_xnor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
Rw0 x1_q x1_q__a_248_695n2 120.5
Rw1 x1_q__a_248_695n2 x1_q__a_248_695t3 88.25
Rw2 x1_q_n x1_q_n__a_123_29t0 64.1
Rw3 x1_q_n__a_123_29t0 x1_q_n__a_123_29t4 2.48e+07
Rw4 x1_q_n x1_q_n__a_123_29t4 301.7
Rw5 Y Y__label8xt0 56.15
Rw6 Y_N Y_N__label9xn2 17.32
Rw7 VGND VGND__label10xt7 28.62
X0 x1_m1 B VGND__label10xt7 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X1 x1_m2 B_N VGND__label10xt7 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X2 x1_q_n__a_123_29t0 A x1_m1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X3 x1_q_n__a_123_29t4 A_N x1_m2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X4 x1_q__a_248_695t3 A x1_m2 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X5 x1_q__a_248_695t3 A_N x1_m1 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.09 ps=0.93 w=0.65 l=0.15
X6 x1_q__a_248_695n2 x1_q_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X7 x1_q_n x1_q__a_248_695n2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.11 ps=1.36 w=0.42 l=0.15
X8 Y__label8xt0 x1_q_n__a_123_29t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X9 Y__label8xt0 x1_q_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X10 Y_N__label9xn2 x1_q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.17 ps=1.82 w=0.65 l=0.15
X11 Y_N x1_q__a_248_695t3 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A A_N 4.7e-16
Cw1 VNB VPB 3.1e-15
Cw2 A x1_q__a_248_695t3 1e-16
Cw3 A_N x1_q_n__a_123_29t4 1.2e-16
Cw4 VGND x1_q 2.5e-16
Cw5 VGND__label10xt7 x1_q__a_248_695t3 1.5e-16
Cw6 VGND x1_q_n__a_123_29t0 3e-16
Cw7 VGND__label10xt7 x1_q_n__a_123_29t4 2.5e-16
Cw8 VPB x1_q__a_248_695n2 6e-16
Cw9 VPB x1_q_n 0.4f
Cw10 VPB x1_q_n__a_123_29t4 0.3f
Cw11 VPWR x1_q__a_248_695n2 3e-16
Cw12 VPWR x1_q_n 3.5e-16
Cw13 x1_m1 x1_q__a_248_695t3 8e-17
Cw14 x1_m2 x1_q_n__a_123_29t4 9e-17
Cw15 x1_q__a_248_695n2 x1_q_n 0.15fF
Cw16 x1_q x1_q_n__a_123_29t0 1e-16
Cw17 Y_N__label9xn2 x1_q 9e-17
Cw18 Y__label8xt0 x1_q_n__a_123_29t0 1e-16
Cw19 x1_q_n__a_123_29t4 0 1.4e-16
Cw20 x1_q_n__a_123_29t0 x1_q_n__a_123_29t4 2.2e-16
Cw21 VGND Y 1.3e-16
Cw22 VNB Y__label8xt0 1.9e-16
Cw23 VPWR Y 1.4e-16
Cw24 Y Y_N 3e-17 $ **FLOATING
Cw25 VGND__label10xt7 Y_N__label9xn2 1.3e-16
Cw26 VNB Y_N 2e-16
Cw27 VPWR Y_N__label9xn2 1.4e-16
Cw28 VPB Y_N 1.2e-16
.ends trz_dcvs_xnor2_1
