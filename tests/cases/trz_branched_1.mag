magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 20 100 70 150
rect 100 100 150 150
rect 180 100 230 150
rect 100 180 150 230
<< nmos >>
rect 70 100 100 150
rect 150 100 180 150
rect 100 150 150 180
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
rlabel metal1 0 -48 276 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 496 276 592 0 VPWR
port 2 nsew power bidirectional abutment
<< end >>
