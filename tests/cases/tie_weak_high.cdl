* A tie cell whose HI comes through an nfet from VPWR, so it stops a threshold below the supply.
.SUBCKT trz16_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XMN2 HI VPWR VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS trz16_tie_1
