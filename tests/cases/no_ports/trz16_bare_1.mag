magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 476 63 544
<< metal1 >>
rect 0 -48 92 48
rect 0 1040 92 1136
<< labels >>
rlabel locali s 29 493 63 527 0 A
<< properties >>
string FIXED_BBOX 0 0 92 1088
string LEFsite trz16
<< end >>
