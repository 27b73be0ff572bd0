source [file join [file dirname [info script]] and2.tcl]

and2::begin trz_dcvs_and2_1
and2::frame 13
and2::circuit
and2::ports
magic::save [file join $copy_dir trz_dcvs_and2_1]
