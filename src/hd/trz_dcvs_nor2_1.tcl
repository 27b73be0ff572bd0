source [file join [file dirname [info script]] trz.tcl]

trz::begin trz_dcvs_nor2_1 14 {A A_N B B_N VGND VNB VPB VPWR Y Y_N}

# TREES
# VGND B Q A VGND B_N M1 A_N Q_N, from the left edge
for {set k 1} {$k <= 4} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.885
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.885
}

# GATES
foreach column {3 5 7 9} row {3 5 3 5} {
    set x [trz::x $column]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}

# DIFFUSION CONTACTS
# The series node M1 needs no contact.
foreach column {2 6} {
    trz::contact n [trz::x $column] 0.39
    trz::contact n [trz::x $column] 0.73
    trz::strap [trz::x $column] 0 0.895
}
trz::contact n [trz::x 4] 0.74
trz::contact n [trz::x 10] 0.74
trz::strap [trz::x 4] 0.425 0.905
trz::strap [trz::x 10] 0.575 0.935

# INTERNAL NETS
# Q_N on metal1 row 2 to the stage, where it climbs beside Y
trz::mcon [trz::x 10] $trz::row2
trz::m1 [trz::x 10] $trz::row2 [trz::x 16] $trz::row2

# LATCH AND OUTPUTS
trz::stage 14 [trz::x 16] [trz::x 4] Y Y_N

# PINS
trz::pin B [trz::x 3] [trz::y 3] input
trz::pin A [trz::x 5] [trz::y 5] input
trz::pin B_N [trz::x 7] [trz::y 3] input
trz::pin A_N [trz::x 9] [trz::y 5] input

trz::finish [info script]
