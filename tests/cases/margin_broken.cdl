.SUBCKT no_tree A A_N VGND VNB VPB VPWR Y Y_N
XMA Q_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNY Y Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPY Y Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNYN Y_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPYN Y_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS no_tree

.SUBCKT inner_gate A A_N VGND VNB VPB VPWR Y Y_N
XMA Q_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAN Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNY Y Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPY Y Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNYN Y_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPYN Y_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS inner_gate

.SUBCKT no_latch A A_N VGND VNB VPB VPWR Y Y_N
XMA Q_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAN Q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQN Q_N A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNY Y Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPY Y Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNYN Y_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPYN Y_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS no_latch
