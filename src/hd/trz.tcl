# Columns count half sites from the left edge: even columns are site boundaries
# (diffusion contacts), odd columns are the li1 pin tracks (gates). Rows are the
# li1 pin tracks counted from the bottom rail. Lengths are in um.

namespace eval trz {
    variable height 2.72
    variable site 0.46
    variable nwell_bottom 1.305
    variable width 0
    variable name ""
    variable ports {}

    # Metal1 rows of the internal nets. The block router lands a pin on track 3 with a via pad 0.23 um tall,
    # so row 2 keeps its own pads 0.14 um under that pad, and row 1 keeps its wires 0.14 um under row 2's pads.
    variable row1 0.495
    variable row2 0.82
    variable row6 2.21
}

# COORDINATES
proc trz::x {column} { return [expr {0.23 * $column}] }
proc trz::y {row} { return [expr {0.17 + 0.34 * $row}] }

proc trz::area {x1 y1 x2 y2} {
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc trz::paint {layer x1 y1 x2 y2} {
    trz::area $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc trz::square {layer x y half} {
    trz::paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# CELL FRAME
proc trz::begin {cell sites ports} {
    variable height
    variable site
    variable nwell_bottom
    variable width
    variable name
    set name $cell
    set width [expr {$sites * $site}]
    set trz::ports $ports
    magic::drc off
    magic::snap internal
    magic::load scratch_$cell
    magic::select top cell
    magic::erase *

    # rails
    foreach y [list 0 $height] {
        trz::paint metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        trz::paint locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        for {set k 0} {$k < $sites} {incr k} {
            trz::square viali [expr {0.23 + $k * $site}] $y 0.085
        }
    }

    # wells
    trz::paint nwell -0.19 $nwell_bottom [expr {$width + 0.19}] [expr {$height + 0.19}]
    trz::paint pwell 0 0 $width $nwell_bottom
}

# DEVICES
proc trz::diff {kind x1 y1 x2 y2} {
    trz::paint [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# Diffusion of one finger between contact columns c and c + 2.
proc trz::finger {kind column y1 y2} {
    trz::diff $kind [expr {[trz::x $column] - 0.125}] $y1 [expr {[trz::x [expr {$column + 2}]] + 0.125}] $y2
}

proc trz::fet {kind x y1 y2} {
    trz::paint [expr {$kind eq "n" ? "scnmos" : "scpmos"}] [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

# Gate poly, painted after the devices so that they keep their type.
proc trz::gate {x y1 y2} {
    trz::paint poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc trz::contact {kind x y} {
    trz::square [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}] $x $y 0.085
}

# li1 strap over contacts; it runs 0.08 um past the outer contacts (li.5).
proc trz::strap {x y1 y2} {
    trz::paint locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Poly contact with its pad, and an li1 pad wide across the contact.
proc trz::polycontact {x y} {
    trz::paint poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    trz::square polycont $x $y 0.085
    trz::paint locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# ROUTES
proc trz::path {layer half points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        trz::paint $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc trz::li {args} { trz::path locali 0.085 $args }
proc trz::m1 {args} { trz::path metal1 0.07 $args }

# li1 to metal1, with the metal1 enclosure of met1.4 and met1.5.
proc trz::mcon {x y} {
    trz::square viali $x $y 0.085
    trz::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# LATCH AND OUTPUT STAGE
# Output contacts on columns c and c + 12: output inverter, latch pfet of Q, a
# diffusion break, latch pfet of Q_N, output inverter. Q_N arrives on metal1
# row 2 at x q_n_from, where it climbs to row 6 between the pins' via pads, and
# Q on a tree contact with an mcon at row 1 (x q_from).
# The latch pfets sit 0.015 um off their tracks to clear the output pfets'
# diffusion by poly.4 while that diffusion keeps its poly.7 overhang, and their
# gate contacts sit 0.235 um from the output pfets (licon.9).
proc trz::stage {c q_n_from q_from out out_n} {
    set latch_q [expr {[trz::x [expr {$c + 3}]] + 0.015}]
    set latch_qn [expr {[trz::x [expr {$c + 9}]] - 0.015}]
    set output_gate [trz::x [expr {$c + 1}]]
    set output_n_gate [trz::x [expr {$c + 11}]]

    # devices
    trz::finger n $c 0.235 0.885
    trz::finger n [expr {$c + 10}] 0.235 0.885
    trz::fet n $output_gate 0.235 0.885
    trz::fet n $output_n_gate 0.235 0.885
    trz::diff p [expr {[trz::x $c] - 0.125}] 1.485 [expr {$output_gate + 0.325}] 2.485
    trz::diff p [expr {[trz::x [expr {$c + 2}]] - 0.125}] 2.065 [expr {[trz::x [expr {$c + 4}]] + 0.125}] 2.485
    trz::diff p [expr {[trz::x [expr {$c + 8}]] - 0.125}] 2.065 [expr {[trz::x [expr {$c + 10}]] + 0.125}] 2.485
    trz::diff p [expr {$output_n_gate - 0.325}] 1.485 [expr {[trz::x [expr {$c + 12}]] + 0.125}] 2.485
    trz::fet p $output_gate 1.485 2.485
    trz::fet p $latch_q 2.065 2.485
    trz::fet p $latch_qn 2.065 2.485
    trz::fet p $output_n_gate 1.485 2.485

    # gates
    trz::gate $output_gate 0.105 2.615
    trz::gate $latch_q 1.0 2.615
    trz::gate $latch_qn 1.0 2.615
    trz::gate $output_n_gate 0.105 2.615
    trz::paint poly $output_gate 1.0 $latch_q 1.33
    trz::paint poly $latch_qn 1.0 $output_n_gate 1.33
    trz::polycontact $latch_q 1.165
    trz::polycontact $latch_qn 1.165

    # ground and power
    foreach column [list [expr {$c + 2}] [expr {$c + 10}]] {
        set x [trz::x $column]
        trz::contact n $x 0.39
        trz::contact n $x 0.73
        trz::strap $x 0 0.895
        trz::contact p $x 2.275
        trz::strap $x 2.11 2.72
    }

    # outputs
    foreach column [list $c [expr {$c + 12}]] {
        set x [trz::x $column]
        trz::contact n $x 0.74
        trz::contact p $x 1.63
        trz::contact p $x 1.97
        trz::strap $x 0.575 2.135
    }
    trz::li [trz::x $c] 1.19 [trz::x [expr {$c - 1}]] 1.19
    trz::li [trz::x [expr {$c + 12}]] 1.19 [trz::x [expr {$c + 13}]] 1.19

    # latch drains
    set q_drain [trz::x [expr {$c + 4}]]
    set q_n_drain [trz::x [expr {$c + 8}]]
    trz::contact p $q_drain 2.275
    trz::strap $q_drain 1.445 2.44
    trz::contact p $q_n_drain 2.275
    trz::strap $q_n_drain 2.11 2.44

    # Q_N over metal1 row 6
    variable row1
    variable row2
    variable row6
    set q_n_via [trz::x [expr {$c + 2}]]
    trz::m1 $q_n_from $row2 $q_n_from $row6 $q_n_drain $row6
    trz::mcon $q_n_drain $row6
    trz::li $latch_q 1.165 $q_n_via 1.165
    trz::mcon $q_n_via 1.165
    trz::m1 $q_n_via $row6 $q_n_via 1.165

    # Q over metal1 row 1
    trz::mcon $q_from $row1
    trz::m1 $q_from $row1 $latch_qn $row1 $latch_qn 1.53
    trz::li $latch_qn 1.165 $latch_qn 1.53 $q_drain 1.53
    trz::mcon $latch_qn 1.53

    # pins
    trz::pin $out [trz::x [expr {$c - 1}]] [trz::y 3] output
    trz::pin $out_n [trz::x [expr {$c + 13}]] [trz::y 3] output
}

# PORTS
proc trz::port {text use class} {
    magic::port make [expr {[lsearch -exact $trz::ports $text] + 1}]
    magic::port use $use
    magic::port class $class
}

proc trz::pin {text x y class} {
    trz::square locali $x $y 0.085
    trz::area [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    magic::label $text c locali
    trz::port $text signal $class
}

proc trz::supplies {} {
    variable width
    variable height
    trz::area 0 -0.24 $width 0.24
    magic::label VGND c metal1
    trz::port VGND ground bidirectional
    magic::port shape abutment
    trz::area 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    magic::label VPWR c metal1
    trz::port VPWR power bidirectional
    magic::port shape abutment
    trz::area 0.145 0.0 0.315 0.17
    magic::label VNB c pwell
    trz::port VNB ground bidirectional
    trz::area 0.145 [expr {$height - 0.17}] 0.315 $height
    magic::label VPB c nwell
    trz::port VPB power bidirectional
}

# SAVE
proc trz::finish {script} {
    variable name
    variable width
    variable height
    trz::supplies
    magic::property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
    magic::property generated_by "src/hd/[file tail $script]"
    magic::cellname rename scratch_$name $name
    # trenza source names a scratch folder, so that the committed .mag changes only with the drawing.
    if {[info exists trz::output]} {
        magic::save [file join $trz::output $name.mag]
    } else {
        magic::save [file join [file dirname $script] $name.mag]
    }
}
