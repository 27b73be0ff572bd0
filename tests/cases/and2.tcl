# Lengths are in um.

namespace eval and2 {
    variable height 2.72
    variable site 0.46
}

# SHAPES
proc and2::put {layer x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::paint $layer
}

proc and2::square {layer x y} {
    and2::put $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# PORTS
proc and2::make_port {index use class} {
    magic::port make $index
    magic::port use $use
    magic::port class $class
}

proc and2::pin {name index x y class} {
    magic::box [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    magic::label $name c locali
    and2::make_port $index signal $class
}

proc and2::ports {} {
    variable height

    # signals
    and2::pin A 1 3.45 1.87 input
    and2::pin A_N 2 2.07 1.19 input
    and2::pin B 3 2.99 1.19 input
    and2::pin B_N 4 2.99 1.87 input
    and2::pin X 9 0.23 1.19 output
    and2::pin X_N 10 5.75 1.19 output

    # supplies, labelled at the left end as the kit's cells are
    magic::box 0.145um -0.085um 0.315um 0.085um
    magic::label VGND c metal1
    and2::make_port 5 ground bidirectional
    magic::port shape abutment
    magic::box 0.145um [expr {$height - 0.085}]um 0.315um [expr {$height + 0.085}]um
    magic::label VPWR c metal1
    and2::make_port 8 power bidirectional
    magic::port shape abutment
    magic::box 2.905um 0.0um 3.075um 0.17um
    magic::label VNB c pwell
    and2::make_port 6 ground bidirectional
    magic::box 2.905um [expr {$height - 0.17}]um 3.075um ${height}um
    magic::label VPB c nwell
    and2::make_port 7 power bidirectional
}

# CELL FRAME
proc and2::begin {cell} {
    magic::drc off
    magic::load $cell
}

# Rails, wells and outline of a cell of the given sites.
proc and2::frame {sites} {
    variable height
    variable site

    set width [expr {$sites * $site}]

    # wells
    and2::put nwell -0.19 1.305 [expr {$width + 0.19}] [expr {$height + 0.19}]
    and2::put pwell 0 0 $width 1.305

    # rails
    foreach y [list 0 $height] {
        and2::put metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        and2::put locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        for {set k 0} {$k < $sites} {incr k} {
            and2::square viali [expr {0.23 + $k * $site}] $y
        }
    }

    magic::property FIXED_BBOX "0um 0um ${width}um ${height}um"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
}

# CIRCUIT
# The circuit of trz_dcvs_and2_1, from x = 0 to 5.98 um. Left to right: the X
# inverter with the latch pfet of Q, the trees (VGND MAN Q MBN VGND MB n1 MA
# Q_N) sharing their VGND with the X inverter, and the X_N inverter with the
# latch pfet of Q_N. Q runs on li1 over the trees, Q_N on metal1.
proc and2::circuit {} {
    # scnmos and scpmos are locked in the sky130A tech. The kit's cells use them,
    # and they allow a contact 0.05 um from the gate, so the pitch is 0.42 um.
    magic::tech unlock scnmos
    magic::tech unlock scpmos

    # DIFFUSION
    and2::put ndiff 0.145 0.235 3.875 0.885
    and2::put ndiff 5.165 0.235 5.835 0.885
    and2::put pdiff 0.145 1.485 0.815 2.485
    and2::put pdiff 0.815 2.065 1.30 2.485
    and2::put pdiff 5.165 1.485 5.835 2.485
    and2::put pdiff 4.68 2.065 5.165 2.485

    # POLY
    # Q_N gates and the L to their contact
    and2::put poly 0.405 0.105 0.555 2.615
    and2::put poly 0.405 1.085 0.89 1.235
    and2::put poly 0.89 0.995 1.04 2.615
    and2::put poly 0.89 0.995 1.385 1.325

    # tree gates, with pads on alternate rows
    and2::put poly 2.205 0.105 2.355 1.355
    and2::put poly 1.935 1.025 2.205 1.355
    and2::put poly 2.625 0.105 2.775 2.035
    and2::put poly 2.775 1.705 3.045 2.035
    and2::put poly 3.045 0.105 3.195 1.355
    and2::put poly 2.985 1.025 3.255 1.355
    and2::put poly 3.465 0.105 3.615 2.035
    and2::put poly 3.405 1.705 3.675 2.035

    # Q: contact, latch gate and inverter gate
    and2::put poly 3.865 0.995 4.135 1.325
    and2::put poly 3.865 1.085 5.575 1.235
    and2::put poly 4.94 1.085 5.09 2.615
    and2::put poly 5.425 0.105 5.575 2.615

    # GATES
    # Painted over the poly, so that they keep their type.
    foreach x1 {0.405 2.205 2.625 3.045 3.465 5.425} {
        and2::put scnmos $x1 0.235 [expr {$x1 + 0.15}] 0.885
    }
    and2::put scpmos 0.405 1.485 0.555 2.485
    and2::put scpmos 0.89 2.065 1.04 2.485
    and2::put scpmos 4.94 2.065 5.09 2.485
    and2::put scpmos 5.425 1.485 5.575 2.485

    # DIFFUSION CONTACTS
    # Two on every nfet finger and output pfet, one on each latch drain.
    foreach x {0.27 0.69 2.49 2.91 3.75 5.29 5.71} {
        and2::square ndiffc $x 0.39
        and2::square ndiffc $x 0.73
    }
    foreach x {0.27 0.69 5.29 5.71} {
        and2::square pdiffc $x 1.815
        and2::square pdiffc $x 2.155
    }
    and2::square pdiffc 1.175 2.275
    and2::square pdiffc 4.805 2.275

    # POLY CONTACTS
    foreach {x y} {1.25 1.16 2.07 1.19 2.91 1.87 3.12 1.19 3.54 1.87 4.0 1.16} {
        and2::square polycont $x $y
    }

    # STRAPS
    # Signal contacts get a 0.33 um strap across them, supplies a 0.17 um strap
    # along them.
    and2::put locali 0.105 0.305 0.435 2.24
    and2::put locali 5.545 0.305 5.875 2.24
    and2::put locali 2.325 0.305 2.655 0.815
    and2::put locali 3.585 0.305 3.915 0.815
    foreach x {0.69 2.91 5.29} {
        and2::put locali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.895
    }
    foreach x {0.69 5.29} {
        and2::put locali [expr {$x - 0.085}] 1.65 [expr {$x + 0.085}] 2.805
    }
    and2::put locali 4.72 1.785 4.89 2.44

    # gate pads
    and2::put locali 1.085 1.075 1.415 1.245
    and2::put locali 1.905 1.105 2.235 1.275
    and2::put locali 2.745 1.785 3.075 1.955
    and2::put locali 2.905 1.105 3.285 1.275
    and2::put locali 3.365 1.785 3.705 1.955
    and2::put locali 3.835 1.075 4.165 1.245

    # Q
    and2::put locali 1.01 2.19 4.085 2.36
    and2::put locali 2.405 0.305 2.575 2.36
    and2::put locali 3.915 1.075 4.085 2.36

    # Q_N
    and2::square viali 1.25 1.16
    and2::square viali 3.75 0.56
    and2::square viali 4.805 1.87
    and2::put metal1 1.105 1.045 4.92 1.275
    and2::put metal1 3.635 0.415 3.865 1.275
    and2::put metal1 4.69 1.045 4.92 2.015

    # the tech's locks again
    magic::tech lock scnmos
    magic::tech lock scpmos
}
