source [file join [file dirname [info script]] and2.tcl]

and2::begin trz_dcvs_and2_tap_1
and2::frame 15
and2::circuit

# TAPS
# Two sites past the X_N inverter: a substrate tap strapped to VGND and a well
# tap strapped to VPWR.
and2::put psubdiff 6.30 0.235 6.60 0.885
and2::square psubdiffcont 6.45 0.56
and2::put locali 6.365 -0.085 6.535 0.725
and2::put nsubdiff 6.30 1.70 6.60 2.40
and2::square nsubdiffcont 6.45 2.05
and2::put locali 6.365 1.885 6.535 2.805

# VNB and VPB stay labelled, so that the retargeted cell, which has no taps,
# keeps its body ports.
and2::ports
magic::save [file join $copy_dir trz_dcvs_and2_tap_1]
