source [file join [file dirname [info script]] trz.tcl]

trz::begin trz_dcvs_oa22_1 18 {A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR X X_N}

# TREES
# VGND B1 N1 A1 Q_N A2 N1 B2 VGND A2_N M1 A1_N Q B1_N M2 B2_N VGND, from the left edge
for {set k 1} {$k <= 8} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.885
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.885
}

# GATES
foreach column {3 5 7 9 11 13 15 17} row {5 3 5 3 5 3 5 3} {
    set x [trz::x $column]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}

# DIFFUSION CONTACTS
# The series nodes M1 and M2 need no contact.
foreach column {2 10 18} {
    trz::contact n [trz::x $column] 0.39
    trz::contact n [trz::x $column] 0.73
    trz::strap [trz::x $column] 0 0.895
}
foreach column {4 6 8 14} {
    trz::contact n [trz::x $column] 0.74
}
trz::strap [trz::x 4] 0.425 0.905
trz::strap [trz::x 6] 0.575 0.935
trz::strap [trz::x 8] 0.425 0.905
trz::strap [trz::x 14] 0.425 0.905

# INTERNAL NETS
# N1 around Q_N on metal1 row 1, Q_N on row 2 to the stage, where it climbs beside X
trz::mcon [trz::x 4] $trz::row1
trz::mcon [trz::x 8] $trz::row1
trz::m1 [trz::x 4] $trz::row1 [trz::x 8] $trz::row1
trz::mcon [trz::x 6] $trz::row2
trz::m1 [trz::x 6] $trz::row2 [trz::x 24] $trz::row2

# LATCH AND OUTPUTS
trz::stage 22 [trz::x 24] [trz::x 14] X X_N

# PINS
trz::pin B1 [trz::x 3] [trz::y 5] input
trz::pin A1 [trz::x 5] [trz::y 3] input
trz::pin A2 [trz::x 7] [trz::y 5] input
trz::pin B2 [trz::x 9] [trz::y 3] input
trz::pin A2_N [trz::x 11] [trz::y 5] input
trz::pin A1_N [trz::x 13] [trz::y 3] input
trz::pin B1_N [trz::x 15] [trz::y 5] input
trz::pin B2_N [trz::x 17] [trz::y 3] input

trz::finish [info script]
