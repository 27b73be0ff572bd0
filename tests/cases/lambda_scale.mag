magic
tech sky130A
timestamp 1797708594
<< locali >>
rect 0 0 100 17
<< labels >>
rlabel locali 20 0 37 17 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 46 272
<< end >>
