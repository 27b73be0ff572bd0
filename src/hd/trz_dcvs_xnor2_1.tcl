source [file join [file dirname [info script]] trz.tcl]

trz::begin trz_dcvs_xnor2_1 16 {A A_N B B_N VGND VNB VPB VPWR Y Y_N}

# TREES
# M2 A_N Q_N A M1 B VGND B_N M2 A Q A_N M1, from the left edge
for {set k 1} {$k <= 6} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.885
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.885
}

# GATES
foreach column {3 5 7 9 11 13} row {5 3 5 3 5 3} {
    set x [trz::x $column]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}

# DIFFUSION CONTACTS
trz::contact n [trz::x 8] 0.39
trz::contact n [trz::x 8] 0.73
trz::strap [trz::x 8] 0 0.895
foreach column {2 4 6 10 12 14} {
    trz::contact n [trz::x $column] 0.74
}
trz::strap [trz::x 2] 0.425 0.905
trz::strap [trz::x 4] 0.575 0.935
trz::strap [trz::x 6] 0.575 0.935
trz::strap [trz::x 10] 0.425 0.905
trz::strap [trz::x 12] 0.425 0.905
trz::strap [trz::x 14] 0.575 0.935

# INPUT ROUTES
# A inside, A_N around it
trz::li [trz::x 5] 1.19 [trz::x 5] 1.53 [trz::x 11] 1.53 [trz::x 11] 1.87
trz::li [trz::x 3] 1.87 [trz::x 3] 2.21 [trz::x 13] 2.21 [trz::x 13] 1.19

# INTERNAL NETS
# M2 on metal1 row 1, M1 on row 2, Q_N up from row 2
trz::mcon [trz::x 2] $trz::row1
trz::mcon [trz::x 10] $trz::row1
trz::m1 [trz::x 2] $trz::row1 [trz::x 10] $trz::row1
trz::mcon [trz::x 6] $trz::row2
trz::mcon [trz::x 14] $trz::row2
trz::m1 [trz::x 6] $trz::row2 [trz::x 14] $trz::row2
trz::mcon [trz::x 4] $trz::row2

# LATCH AND OUTPUTS
trz::stage 18 [trz::x 4] [trz::x 12] Y Y_N

# PINS
trz::pin A [trz::x 5] [trz::y 3] input
trz::pin A_N [trz::x 3] [trz::y 5] input
trz::pin B [trz::x 7] [trz::y 5] input
trz::pin B_N [trz::x 9] [trz::y 3] input

trz::finish [info script]
