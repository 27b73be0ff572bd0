source [file join [file dirname [info script]] trz.tcl]

trz::begin trz_dcvs_ao221_1 30 {A1 A1_N A2 A2_N B1 B1_N B2 B2_N C1 C1_N VGND VNB VPB VPWR X X_N}

# TREES
# VGND A2 N1 A1 Q_N A1 N1 A2 VGND B2 N2 B1 Q_N B1 N2 B2 VGND C1 Q_N C1 VGND, then
# C1_N M2 B1_N M1 B1_N M2 B2_N M1 A1_N Q A1_N M1 A2_N Q A2_N M1 B2_N M2 C1_N VGND
# Every device is two 0.5 um fingers, so the fingers sit low in the n band.
for {set k 1} {$k <= 20} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.735
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.735
}

# GATES
foreach column {3 9 11 17 23 29 39 41} row {5 5 3 3 5 3 3 5} {
    set x [trz::x $column]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}

# Fingers of one input on adjacent tracks share a poly bar and the pad of the left one.
foreach column {5 13 19 25 31 35} row {3 5 5 3 5 5} {
    set x [trz::x $column]
    set next [trz::x [expr {$column + 2}]]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::gate $next 0.105 [expr {$y + 0.075}]
    trz::paint poly $x [expr {$y - 0.075}] $next [expr {$y + 0.075}]
    trz::polycontact $x $y
}

# DIFFUSION CONTACTS
foreach column {2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40 42} {
    trz::contact n [trz::x $column] 0.485
}
foreach column {2 10 18 22 42} {
    trz::strap [trz::x $column] 0 0.65
}
foreach column {4 8 12 16 24 28 32 36} {
    trz::strap [trz::x $column] 0.32 0.65
}
foreach column {6 14 20 26 30 34 38 40} {
    trz::strap [trz::x $column] 0.32 0.935
}

# INPUT ROUTES
# A2 and B2 over the shared pads of A1 and B1
trz::li [trz::x 3] [trz::y 5] [trz::x 9] [trz::y 5]
trz::li [trz::x 11] [trz::y 3] [trz::x 17] [trz::y 3]

# C1_N around the complementary tree, B2_N under the pads of A1_N and A2_N
trz::li [trz::x 23] [trz::y 5] [trz::x 23] [trz::y 6] [trz::x 41] [trz::y 6] [trz::x 41] [trz::y 5]
trz::li [trz::x 29] [trz::y 3] [trz::x 39] [trz::y 3]

# M2 crosses over B1_N and B2_N on track 4, so both pins rise to track 5, where the block router has room
# for a via pad to metal2.
trz::li [trz::x 25] [trz::y 3] [trz::x 25] [trz::y 5]
trz::li [trz::x 29] [trz::y 3] [trz::x 29] [trz::y 5]

# INTERNAL NETS
# N1 and N2 on metal1 row 1, Q_N on row 2 and up between the pads of C1 and C1_N
foreach {left right} {4 8 12 16} {
    trz::mcon [trz::x $left] $trz::row1
    trz::mcon [trz::x $right] $trz::row1
    trz::m1 [trz::x $left] $trz::row1 [trz::x $right] $trz::row1
}
foreach column {6 14 20} {
    trz::mcon [trz::x $column] $trz::row2
}
trz::m1 [trz::x 6] $trz::row2 [trz::x 21] $trz::row2
# The pad at column 20 runs on to the climb, which would leave a notch 0.015 um wide.
trz::paint metal1 [trz::x 20] [expr {$trz::row2 - 0.115}] [trz::x 21] [expr {$trz::row2 + 0.115}]

# M1 on row 2
foreach column {26 30 34 38} {
    trz::mcon [trz::x $column] $trz::row2
}
trz::m1 [trz::x 26] $trz::row2 [trz::x 38] $trz::row2

# M2 on row 1, then up beside B1_N and over M1 on track 4, between the pads of tracks 3 and 5
trz::mcon [trz::x 24] $trz::row1
trz::mcon [trz::x 28] $trz::row1
trz::mcon [trz::x 40] $trz::row2
trz::m1 [trz::x 28] $trz::row1 [trz::x 23] $trz::row1 [trz::x 23] [trz::y 4] [trz::x 40] [trz::y 4] [trz::x 40] $trz::row2
trz::paint metal1 [trz::x 23] [expr {$trz::row1 - 0.115}] [trz::x 24] [expr {$trz::row1 + 0.115}]

# Q on row 1 into the stage
trz::mcon [trz::x 36] $trz::row1

# LATCH AND OUTPUTS
trz::stage 46 [trz::x 21] [trz::x 32] X X_N

# PINS
trz::pin A2 [trz::x 3] [trz::y 5] input
trz::pin A1 [trz::x 5] [trz::y 3] input
trz::pin B2 [trz::x 11] [trz::y 3] input
trz::pin B1 [trz::x 13] [trz::y 5] input
trz::pin C1 [trz::x 19] [trz::y 5] input
trz::pin C1_N [trz::x 23] [trz::y 5] input
trz::pin B1_N [trz::x 25] [trz::y 5] input
trz::pin B2_N [trz::x 29] [trz::y 5] input
trz::pin A1_N [trz::x 31] [trz::y 5] input
trz::pin A2_N [trz::x 35] [trz::y 5] input

trz::finish [info script]
