source [file join $source_dir trz.tcl]

trz::begin trz_dcvs_buf_1 13 {A A_N VGND VNB VPB VPWR X X_N}

# TREE
# Q A_N VGND A Q_N A VGND, from the left edge, so A has two fingers
for {set k 1} {$k <= 3} {incr k} {
    trz::finger n [expr {2 * $k}] 0.235 0.885
    trz::fet n [trz::x [expr {2 * $k + 1}]] 0.235 0.885
}

# GATES
foreach column {3 5 7} row {5 3 3} {
    set x [trz::x $column]
    set y [trz::y $row]
    trz::gate $x 0.105 [expr {$y + 0.165}]
    trz::polycontact $x $y
}
trz::li [trz::x 5] [trz::y 3] [trz::x 7] [trz::y 3]

# DIFFUSION CONTACTS
foreach column {4 8} {
    trz::contact n [trz::x $column] 0.39
    trz::contact n [trz::x $column] 0.73
    trz::strap [trz::x $column] 0 0.895
}
trz::contact n [trz::x 2] 0.74
trz::contact n [trz::x 6] 0.74
trz::strap [trz::x 2] 0.425 0.905
trz::strap [trz::x 6] 0.575 0.935

# LATCH AND OUTPUTS
trz::mcon [trz::x 6] $trz::row2
trz::stage 12 [trz::x 6] [trz::x 2] X X_N

# PINS
trz::pin A [trz::x 5] [trz::y 3] input
trz::pin A_N [trz::x 3] [trz::y 5] input

# SAVE
trz::supplies
magic::cellname rename scratch_trz_dcvs_buf_1 trz_dcvs_buf_1
magic::save [file join $copy_dir trz_dcvs_buf_1]
