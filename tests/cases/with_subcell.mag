magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 34
use nand2_dec  nand2_dec_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
