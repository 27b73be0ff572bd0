source [file join [file dirname [info script]] trz.tcl]

trz::begin trz_dcvs_xnor2_1 16 {A A_N B B_N VGND VNB VPB VPWR Y Y_N}

# TREES
# M2 A_N Q_N A M1 B VGND B_N M2 A Q A_N M1, from the left edge
for {set k 1} {$k <= 6} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.885
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.885
}

# OUTPUT AND LATCH DEVICES
# The latch pfets sit 0.015 um off their tracks to clear the output pfets'
# diffusion by poly.4 while that diffusion keeps its poly.7 overhang.
set latch_q [expr {[trz::x 21] + 0.015}]
set latch_qn [expr {[trz::x 27] - 0.015}]
trz::finger n 18 0.235 0.885
trz::finger n 28 0.235 0.885
trz::fet n [trz::x 19] 0.235 0.885
trz::fet n [trz::x 29] 0.235 0.885
trz::diff p 4.015 1.485 4.695 2.485
trz::diff p 4.475 2.065 5.185 2.485
trz::diff p 5.855 2.065 6.565 2.485
trz::diff p 6.345 1.485 7.025 2.485
trz::fet p [trz::x 19] 1.485 2.485
trz::fet p $latch_q 2.065 2.485
trz::fet p $latch_qn 2.065 2.485
trz::fet p [trz::x 29] 1.485 2.485

# GATES
foreach k {1 2 3 4 5 6} row {5 3 5 3 5 3} {
    set x [trz::x [expr {2 * $k + 1}]]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}

# The latch gate contacts sit 0.235 um from the output pfets (licon.9).
trz::gate [trz::x 19] 0.105 2.615
trz::gate $latch_q 1.0 2.615
trz::gate $latch_qn 1.0 2.615
trz::gate [trz::x 29] 0.105 2.615
trz::paint poly [trz::x 19] 1.0 $latch_q 1.33
trz::paint poly $latch_qn 1.0 [trz::x 29] 1.33
trz::polycontact $latch_q 1.165
trz::polycontact $latch_qn 1.165

# DIFFUSION CONTACTS
# ground straps
foreach column {8 20 28} {
    set x [trz::x $column]
    trz::contact n $x 0.39
    trz::contact n $x 0.73
    trz::strap $x 0 0.895
}
# signal contacts at the top of the n fingers
foreach column {2 4 6 10 12 14 18 30} {
    trz::contact n [trz::x $column] 0.74
}
trz::strap [trz::x 2] 0.425 0.905
trz::strap [trz::x 4] 0.575 0.935
trz::strap [trz::x 6] 0.575 0.935
trz::strap [trz::x 10] 0.425 0.905
trz::strap [trz::x 12] 0.425 0.905
trz::strap [trz::x 14] 0.575 0.935

# power straps
foreach column {20 28} {
    trz::contact p [trz::x $column] 2.275
    trz::strap [trz::x $column] 2.11 2.72
}

# latch drains
trz::contact p [trz::x 22] 2.275
trz::strap [trz::x 22] 1.445 2.44
trz::contact p [trz::x 26] 2.275
trz::strap [trz::x 26] 2.11 2.44

# outputs
foreach column {18 30} {
    set x [trz::x $column]
    trz::contact p $x 1.63
    trz::contact p $x 1.97
    trz::strap $x 0.575 2.135
}

# INPUT ROUTES
# A inside, A_N around it
trz::li [trz::x 5] 1.19 [trz::x 5] 1.53 [trz::x 11] 1.53 [trz::x 11] 1.87
trz::li [trz::x 3] 1.87 [trz::x 3] 2.21 [trz::x 13] 2.21 [trz::x 13] 1.19

# INTERNAL NETS
# M2 on metal1 row 1, M1 on row 2
trz::mcon [trz::x 2] 0.51
trz::mcon [trz::x 10] 0.51
trz::m1 [trz::x 2] 0.51 [trz::x 10] 0.51
trz::mcon [trz::x 6] 0.85
trz::mcon [trz::x 14] 0.85
trz::m1 [trz::x 6] 0.85 [trz::x 14] 0.85

# Q_N from the tree over row 6 to the output gate and the latch
trz::mcon [trz::x 4] 0.85
trz::m1 [trz::x 4] 0.85 [trz::x 4] 2.21 [trz::x 26] 2.21
trz::mcon [trz::x 26] 2.21
trz::li $latch_q 1.165 [trz::x 20] 1.165
trz::mcon [trz::x 20] 1.165
trz::m1 [trz::x 20] 2.21 [trz::x 20] 1.165

# Q from the tree over row 1 to the output gate and the latch
trz::mcon [trz::x 12] 0.51
trz::m1 [trz::x 12] 0.51 $latch_qn 0.51 $latch_qn 1.53
trz::li $latch_qn 1.165 $latch_qn 1.53 [trz::x 22] 1.53
trz::mcon $latch_qn 1.53

# outputs to their pin tracks
trz::li [trz::x 18] 1.19 [trz::x 17] 1.19
trz::li [trz::x 30] 1.19 [trz::x 31] 1.19

# PINS
trz::pin A [trz::x 5] [trz::y 3] input
trz::pin A_N [trz::x 3] [trz::y 5] input
trz::pin B [trz::x 7] [trz::y 5] input
trz::pin B_N [trz::x 9] [trz::y 3] input
trz::pin Y [trz::x 17] [trz::y 3] output
trz::pin Y_N [trz::x 31] [trz::y 3] output

trz::finish [info script]
