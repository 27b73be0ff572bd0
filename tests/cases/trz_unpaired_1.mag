magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 20 100 70 165
rect 100 100 150 165
<< nmos >>
rect 70 100 100 165
<< poly >>
rect 70 74 100 100
rect 70 165 100 191
<< metal1 >>
rect 0 -48 184 48
rect 0 496 184 592
<< labels >>
rlabel poly 70 165 100 191 0 A
port 1 nsew signal input
rlabel metal1 0 -48 184 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 496 184 592 0 VPWR
port 3 nsew power bidirectional abutment
<< end >>
