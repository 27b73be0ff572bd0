# trenza

On a fresh machine with the tools below, from the top of the repository:

```
make              # installs the package in build/venv, then builds both libraries under build/
make test         # unit tests, make prove, the build and characterisation, make check-pins, slice4 and trz_slice4
                  # through the flow,
                  # make check-block, then signoff run on both configurations
```

trenza is a Python 3.11 tool and two SKY130 cell libraries. It retargets our dual-rail DCVSL compressor cells, which come from the optimized Momeni approximate 4-2 compressor, from 2.72 um rows to t16, a 16-track, 5.44 um high-drive template. The retargeter reads a Magic layout, recovers its devices, nets, input pairs and latch, orders the two pull-down trees so that every gate mirrors its partner's, refolds the devices, snaps the pins to the new track grid, drops the source's taps (t16 is tapless) and routes the cell again in li1 and metal1.

The source library, trz, is drawn in Magic Tcl on the kit's hd rows and abuts the kit's cells. Its internal nets run in metal1 on rows at 0.495 and 0.82 um, under the via pads of the pins on track 3, and climb to the row at 2.21 um only where no landing is within reach, so that the block router can reach every pin. The target library, trz16, holds the retargeted cells and the cells that have no source (inv_4, buf_8, tie_1, the tap and the filler), which the same drawing engine draws from their CDL and a short placement plan. Every schematic in cells/ is written directly. The layout of record of a cell is the GDS that Magic writes from its .mag, with the template's full-width implant bands added, so that NSDM and PSDM run on across every abutment.

## Cells

| cell | function | size (um) | made by |
|---|---|---|---|
| trz_dcvs_oa22_1 | X = (A1 \| A2) & (B1 \| B2), X_N = !X | 8.28 x 2.72 | src/hd/trz_dcvs_oa22_1.tcl |
| trz_dcvs_ao221_1 | X = A1 & A2 \| B1 & B2 \| C1, X_N = !X | 13.80 x 2.72 | src/hd/trz_dcvs_ao221_1.tcl |
| trz_dcvs_xnor2_1 | Y = !(A ^ B), Y_N = !Y | 7.36 x 2.72 | src/hd/trz_dcvs_xnor2_1.tcl |
| trz_dcvs_nor2_1 | Y = !(A \| B), Y_N = !Y | 6.44 x 2.72 | src/hd/trz_dcvs_nor2_1.tcl |
| trz16_dcvs_oa22_2 | as trz_dcvs_oa22_1, drive 2 | 5.52 x 5.44 | `trenza retarget --fold 2 --match-rails` |
| trz16_dcvs_ao221_2 | as trz_dcvs_ao221_1, drive 2 | 8.28 x 5.44 | `trenza retarget --fold 2 --match-rails` |
| trz16_dcvs_xnor2_2 | as trz_dcvs_xnor2_1, drive 2 | 5.52 x 5.44 | `trenza retarget --fold 2 --match-rails` |
| trz16_dcvs_nor2_2 | as trz_dcvs_nor2_1, drive 2 | 4.60 x 5.44 | `trenza retarget --fold 2 --match-rails` |
| trz16_dcvs_oa22_1 | as trz_dcvs_oa22_1 | 5.52 x 5.44 | `trenza retarget --fold 1 --match-rails` |
| trz16_dcvs_ao221_1 | as trz_dcvs_ao221_1 | 8.28 x 5.44 | `trenza retarget --fold 1 --match-rails` |
| trz16_dcvs_xnor2_1 | as trz_dcvs_xnor2_1 | 5.52 x 5.44 | `trenza retarget --fold 1 --match-rails` |
| trz16_dcvs_nor2_1 | as trz_dcvs_nor2_1 | 4.60 x 5.44 | `trenza retarget --fold 1 --match-rails` |
| trz16_inv_4 | Y = !A | 1.84 x 5.44 | `trenza draw` |
| trz16_buf_8 | X = A | 3.22 x 5.44 | `trenza draw` |
| trz16_tie_1 | HI = 1, LO = 0 | 1.38 x 5.44 | `trenza draw` |
| trz16_tap_1 | substrate and well ties | 0.46 x 5.44 | `trenza draw` |
| trz16_fill_1 | rails, wells and implants | 0.46 x 5.44 | `trenza draw` |
| trz16_cmp42_opt | Carry and Sum of eqs. (7) and (8), both rails | 14.26 x 5.44 | block/trz16_cmp42_opt.toml, OpenROAD |
| trz16_cmp42_orig | Carry and Sum of forms (4) and (5), both rails | 30.36 x 5.44 | block/trz16_cmp42_orig.toml, OpenROAD |

Every row cell above passes drc, abutment, lvs, pex, lef, liberty and arcs in `signoff run` (the DCVSL sources abut the kit's hd cells too), and every cell with a transistor passes original and logic. The two compressor macros are blocks (`row = false`), with no Liberty, and pass drc, lvs, pex, lef, original and logic. trz16_tap_1 and trz16_fill_1 have no device and no output, so `signoff` compares them with no kit cell and simulates no logic for them. lvs leaves a tap's ties to VPB and VNB to the routed check, which compares each transistor's body in slice4, where trz16_tap_1 is every row's only tie, and in trz_slice4, where the kit's tap cell ties the rows of the source cells. The five central cells of the brief are trz16_dcvs_oa22_2, trz16_dcvs_ao221_2, trz16_dcvs_xnor2_2, trz16_inv_4 and trz16_tap_1. The drive-2 source cells are not drawn yet, and signoff/pending lists them.

trz16_buf_8 is one diffusion strip in each band: an input finger of 1.3 um nfet and 2.0 um pfet, then four output fingers of the same sizes, 5.2 um of nfet and 8.0 um of pfet as the kit's buf_8 has, in 7 sites against the kit's 12 hd sites (17.52 um2 against 15.01 um2). trz16_tie_1 drives HI through a 1.0 um pfet whose gate is LO and LO through a 0.65 um nfet whose gate is HI, so no gate is tied to a rail; it is 3 sites (7.51 um2 against 3.75 um2 for the kit's conb_1). trz16_fill_1 holds the rails, the wells and the logic cells' implant bands, and its LEF class is CORE SPACER. The drive-1 DCVSL cells take the same sites as drive 2: at drive 1 every tree device is still one strip of its own column, half the height of the 2.0 um n band. Stacking two drive-1 tree strips in one column is not done, so their sizes have no before and after yet.

A DCVSL cell is one stage with buffered outputs. Two complementary nfet trees pull Q_N low when the function is true and Q low when it is false, a cross-coupled pair of 0.42 um pfet_01v8 loads restores the high side, and two inverters (nfet 0.65 um, pfet 1.0 um at drive 1) drive X = !Q_N and X_N = !Q. The tree fingers of oa22 and xnor2 are 0.65 um. Every tree device of ao221 is two 0.5 um fingers, so that its three-high complementary path holds its node under the specification's contention limit with the slow-nfet models. Drive 2 doubles every device. The cells in cells/dcvs_*.cdl hold one device-level subcircuit and the wrappers trz_* and trz16_*, so that the source and every retargeted form of a drive match one schematic.

## The retargeter

`read_mag(path).retarget(Template.load("t16"), fold=2)` runs these steps:

- topology() merges the fractured tiles, joins the conductors through their contacts, takes each transistor from Magic's device layers, groups parallel fingers, names the nets from the labels, and finds the input pairs (P, P_N), the latch nodes Q and Q_N and the outputs.
- The planner sizes every device for the drive and fold. The fingers of one column are one diffusion strip as tall as their summed width, so a 2.0 um tree device of ao221_2 is one full-height strip of the 2.0 um n band. A device taller than its band folds side by side into more columns that share their diffusion, each a parallel copy, and the copies of an internal node are strapped by the router. Only a finger under 0.42 um is refused, before any search.
- The tree order is the mirror-symmetric sequence of contacts and gates with the fewest diffusion breaks, then the most input pairs whose rails stand opposite each other. A gate mirrors any gate of the same type and size. Where the trees end on VGND and are as tall as the output nfets, they share the stages' VGND contacts. A folded tree orders one copy and nests the copies, the left halves of all copies left of the centre and the right halves mirroring them, and falls back to a search over all copies where that does not route.
- Each output inverter stands at its side of the cell, the pfet over the nfet with one shared gate, contacted beside the supply column. The latch pfets stand in the p band over the trees, mirrored about the centre line with VPWR between them, and the planner draws their cross-coupling: Q in li1 under Q_N's gate contact, Q_N in metal1 over it.
- Tree gates are contacted on two rows, 2.55 and 3.23 um over the 2.0 um strips and 1.87 and 2.55 um over the 1.3 um strips of oa22 and xnor2, alternating so that adjacent contacts clear each other. A pin sits on its gate contact where the partner's gate stands at the mirror place, and otherwise on the free pair of mirrored track points nearest both gates, one track off the mirror image at most.
- A maze router (A* on the li1 tracks and a metal1 grid) joins every net of more than one piece: the inputs, then the internal nodes, then Q and Q_N, which prefer metal1. It keeps li1, metal1 and mcon spacing, refuses notches within a net, and stacks no mcon on a contact. Before each search it runs Dijkstra back from the goal over the same grid with only the spacing to other nets kept, and the A* search takes those costs as its lower bound, so that it expands tens of states where the distance to the goal's bounding box left it thousands, and a goal that the relaxed grid cannot reach fails at once. A net that finds no route moves to the front of the next order. Free pins above the gate contacts and free pins between them take turns, up to six orders each.
- Every pin keeps a landing for the block router: the 0.29 um square around an mcon at its centre and the kit's 0.29 x 0.23 um via pad grown along x to 0.37 um for metal1's least area, with 0.14 um around both, which no metal1 of any net may enter.
- The lighter latch node gets straight li1 stubs until the wiring capacitance of Q and Q_N, estimated from the kit's area and fringe values for li1 and metal1, is the same. With `--match-rails` (`match_rails=True`), which the library build uses, the cell is then extracted in Magic with every coupling capacitor, as the balance bench counts them, and the lighter node gets further stubs for what the extraction finds, up to three extractions or until the two differ by under 2 %. The estimate has no coupling between nets, so it can leave the nodes several per cent apart (5.6 % for ao221_2).

At drives 1 and 2 every device of these cells takes one column, so `--fold 2` from drive 1 and `--fold 1 --drive 2` draw the same layout, and both match the drive-2 CDL in `signoff extract`. At drive 4 every tree device takes two columns. oa22 and xnor2 route at drive 4 (26 sites each), and oa22 matches tests/cases/dcvs_oa22_4.cdl, which is written directly and matches only where the copies of N1, M1 and M2 are strapped. No net order routes ao221 at drive 4 yet: each of its ten inputs joins two gates a quarter of the tree apart, and the li1 channel between the two contact rows of the 2.0 um strips is the only way into the lower one. That case, with tests/cases/dcvs_ao221_4.cdl, is a listed miss in tests/test_retarget.py, and signoff/pending holds the row.

## Measured figures

From `signoff run signoff/trz16.toml` and `signoff run signoff/trz.toml` in the clean-clone CI run at commit 3348433, on the extracted netlists, unless a line says otherwise.

### Size

The dense planner draws one strip per device column, puts the latch pfets over the trees and lets the trees share the output nfets' VGND contacts. The sizes before are those of the CI run at commit 349e502.

| cell | before (sites) | before (um2) | after (sites) | after (um2) | the specification's bound (sites) |
|---|---|---|---|---|---|
| trz16_dcvs_ao221_2 | 32 | 80.08 | 18 | 45.04 | 20 |
| trz16_dcvs_oa22_2 | 18 | 45.04 | 12 | 30.03 | 16 |
| trz16_dcvs_xnor2_2 | 18 | 45.04 | 12 | 30.03 | 13 |
| trz16_dcvs_nor2_2 | | | 10 | 25.02 | none |

### Margin

The margin bench (trenza/checks/margin.py) finds the weakest single pull-down path of each cell, measures its static level against the fully-on load pfet, and flips the loaded latch from the opposite state. The fs section of the kit's combined library has the slow nfet, so it is the worse skew.

| cell | corner | weakest path | contention (%) | fs contention (%) | flip (ns) |
|---|---|---|---|---|---|
| trz16_dcvs_ao221_2 | ss | A2_N B2_N C1_N | 13.09 | 17.46 | 0.232 |
| trz16_dcvs_oa22_2 | ss | B1_N B2_N | 14.37 | 19.35 | 0.185 |
| trz16_dcvs_xnor2_2 | ss | A B | 14.37 | 19.35 | 0.196 |
| trz16_dcvs_nor2_2 | ss | A_N B_N | 14.37 | 19.35 | 0.169 |
| trz16_dcvs_ao221_1 | ss | A2_N B2_N C1_N | 13.08 | 21.07 | 0.310 |
| trz16_dcvs_oa22_1 | ss | B1_N B2_N | 15.63 | 26.24 | 0.278 |
| trz16_dcvs_xnor2_1 | ss | A B | 15.63 | 26.24 | 0.292 |
| trz16_dcvs_nor2_1 | ss | A_N B_N | 15.63 | 26.24 | 0.249 |
| trz_dcvs_ao221_1 | ss | A2_N B2_N C1_N | 15.98 | 27.24 | 0.370 |
| trz_dcvs_oa22_1 | ss | B1_N B2_N | 15.63 | 26.24 | 0.270 |
| trz_dcvs_xnor2_1 | ss | A B | 15.63 | 26.24 | 0.276 |
| trz_dcvs_nor2_1 | ss | A_N B_N | 15.63 | 26.24 | 0.226 |

The specification's limits are 35 % for both contention rows and 1.0 ns for the flip. The worst contention over 30 mismatch samples at tt is 15.79 %, on trz16_dcvs_nor2_1. The drive-1 cells have the sources' device sizes, and oa22_1, xnor2_1 and nor2_1 hold the same contention as their sources. ao221_1, whose tree devices are one 1.0 um strip each where its source has two 0.5 um fingers, holds 13.08 % against the source's 15.98 %. One full-height strip per tree device took the fs contention of ao221_2 from 27.24 % (four 0.5 um fingers in two columns, CI run at 349e502) to 17.46 %, and its flip from 0.387 ns to 0.232 ns.

### Balance

The balance bench (trenza/checks/balance.py) compares the extracted wiring capacitance of Q with Q_N and of X with X_N.

| cell | Q (fF) | Q_N (fF) | difference (%) | X, X_N difference (%) |
|---|---|---|---|---|
| trz16_dcvs_ao221_2 | 2.441 | 2.461 | 0.82 | 1.13 |
| trz16_dcvs_oa22_2 | 1.719 | 1.728 | 0.53 | 1.17 |
| trz16_dcvs_xnor2_2 | 1.999 | 1.964 | 1.73 | 5.95 |
| trz16_dcvs_nor2_2 | 1.763 | 1.798 | 1.97 | 0.21 |
| trz16_dcvs_ao221_1 | 2.399 | 2.437 | 1.57 | 0.64 |
| trz16_dcvs_oa22_1 | 2.015 | 2.030 | 0.76 | 3.58 |
| trz16_dcvs_xnor2_1 | 2.129 | 2.153 | 1.09 | 6.21 |
| trz16_dcvs_nor2_1 | 1.817 | 1.835 | 0.97 | 1.07 |

The specification allows 10 %. With only the stubs from the estimate, ao221_2 came to 5.6 % (Q 2.321 fF, Q_N 2.458 fF) in the build's first extraction, and the extraction-matched stubs took it to 0.82 %.

### Compressor macros

The benches cmp42_opt and cmp42_orig (trenza/checks/compressor.py) walk all 16 inputs of an extracted macro in one ngspice run, 4 ns a vector in counting order, both rails of every pair ramping together in 0.1 ns, and each output pair driving X1 of another macro of its kind. They read every output rail 0.05 ns before the next vector and take the delay from the inputs' 50 % crossing to each output that changes. A level outside 10 % of its rail is a mismatch.

| macro | cells | outline (um) | area (um2) | worst delay at tt (ns) | worst delay at ss (ns) | error vectors (X4 X3 X2 X1) | mismatches |
|---|---|---|---|---|---|---|---|
| trz16_cmp42_opt | oa22_2, ao221_2 and a tap | 14.26 x 5.44 | 77.57 | 0.466 | 0.713 | 0000 +1, 0011 -1, 1100 -1, 1111 -1 | 0 |
| trz16_cmp42_orig | four nor2_2, two xnor2_2 and two taps | 30.36 x 5.44 | 165.16 | 0.316 | 0.471 | 0000 +1, 0011 -1, 1100 -1, 1111 -1 | 0 |

Each outline is exactly its cells side by side, inside the bound of 10 % more. signoff's figures CELL.area_um2 for the macros, 86.67 and 181.98 um2, are their bounding boxes with the nwell overhang and the rail halves. The error vectors and their signs are those that trenza/equations.py gives and Table 1 of the optimized Momeni paper lists. The optimized macro is half the area of the original and 51 % slower at ss on this walk, because where only the !Carry term moves, its Sum waits for Carry to close the three-high stack of the ao221. The walk takes 15 of the 240 input changes, so the worst delay is over those only.

### Against the kit

The kit bench (trenza/checks/kit.py, `[[bench]] kit` in signoff/trz16.toml) runs our cells and the kit's of the same function on the netlists that `signoff extract` writes. Every switching rail comes from an extracted sky130_fd_sc_hd__buf_2 driven by a 0.1 ns ramp, and every output rail carries 10 fF. Delay is timed from the 50 % point of the ramp at the driver's input, so it includes the buf_2's delay into the cell's input capacitance, and is that of the slowest side state of the worst arc to the true output. Energy is the mean, over every arc where the true output moves, of what the cell's own supply gives beyond leakage, the drivers' left out. The compressor is the two cells (or the kit's three, with an inv_1 for Carry_N) walked over every input change. From the CI run at 3348433:

| cell | tt delay (ns) | ss delay (ns) | tt energy (fJ) | tt leakage (nW) | pin (fF) | area (um2) | kit cell | tt delay (ns) | ss delay (ns) | tt energy (fJ) | tt leakage (nW) | pin (fF) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trz16_dcvs_oa22_2 | 0.339 | 0.522 | 106.4 | 1.069 | 2.53 | 30.03 | o22a_2 | 0.393 | 0.590 | 36.1 | 0.021 | 2.64 | 10.01 |
| trz16_dcvs_ao221_2 | 0.426 | 0.652 | 126.7 | 1.075 | 4.19 | 45.04 | a221o_2 | 0.552 | 0.848 | 38.0 | 0.018 | 2.56 | 11.26 |
| trz16_dcvs_xnor2_2 | 0.335 | 0.520 | 103.8 | 1.073 | 4.09 | 30.03 | xnor2_2 | 0.328 | 0.483 | 36.7 | 0.034 | 8.93 | 16.27 |

| compressor | tt delay (ns) | ss delay (ns) | tt energy per input change (fJ) | tt leakage (nW) | area (um2) |
|---|---|---|---|---|---|
| trz16_dcvs_oa22_2 and ao221_2, joined by ideal nodes | 0.566 | 0.877 | 91.5 | 2.144 | 75.07 |
| o22a_2, inv_1 and a221o_2, joined by ideal nodes | 0.665 | 1.046 | 31.1 | 0.045 | 25.02 |
| trz16_cmp42_opt, with its wiring and tap | 0.608 | 0.942 | 97.0 | 2.144 | 77.57 |

oa22_2 and ao221_2 are 11 to 23 % faster than the kit's cells at both corners, driver included, and our compressor is 15 % faster than the kit's three cells at tt and 16 % at ss, at three times their area and energy. Every DCVSL cell leaks about 1.07 nW at tt against the kit's 0.02 to 0.03 nW. xnor2_2 is 2 % slower than the kit's at tt and 8 % at ss, so the stretch row kit_delay_ratio (at most 1.0) is missed at 1.020 and 1.077 and stays in signoff/pending for the sizing study.

### Retarget time

`make bench` times `read_mag(source).retarget(Template.load("t16"), fold=2)` of each central DCVSL cell in one process, bound to the lowest core that it may use, with the ngspice run that it starts, and prints its wall and CPU time with the time recorded at commit e7f5271 beside them. The goal is 5 s a cell. Repeated runs of ao221 on this machine took 3.0 to 4.9 s of CPU each, so a single figure is good to a factor of about 1.6.

| cell | before (s) | after (s) |
|---|---|---|
| trz16_dcvs_oa22_2 | 7.5 | 1.2 |
| trz16_dcvs_xnor2_2 | 7.1 | 0.8 |
| trz16_dcvs_ao221_2 | 66.6 | 3.6 |

The after times are from `make bench` at commit e518ecb on an otherwise idle machine of this project's kind. At commit 6eda56d, with the A* bound taken from the distance to the goal's bounding box, they were 2.8, 1.8 and 16.6 s, and ao221 spent most of it in five net orders that failed, each after 2 to 3 s of search.

## The blocks

slice4 is four 4:2 compressor columns of trz16 cells, placed and routed by OpenROAD-flow-scripts on platform/trz16 (`make block`) and judged by signoff's routed check in signoff/trz16.toml. Three columns take the optimized form, at drive 1 and drive 2 and at drive 2 with trz16_tie_1 holding a missing fourth input at 0, and one the original forms at both drives, so that every row cell is used. trz16_buf_8 drives every output, and the flow fills the rows with trz16_fill_1 and places trz16_tap_1 at the template's 14 um pitch. The platform names buf_8 as the flow's buffer, tie_1 as its tie cell and fill_1 as its filler, so the flow's repair steps and clock tree synthesis run as they do on the kit's platform and find nothing they may change. trz_slice4 is the same four columns built from the drive-1 source cells on the kit's hd rows, with the kit's inverters on the input rails and the kit's buffers on the outputs, placed and routed on the kit's sky130hd platform and judged by the routed check of signoff/trz.toml. doc/slice4.md holds both plans, the flow settings and the figures side by side.

`python -m trenza.block` writes each structural netlist from its column plan and refuses a plan that places a cell or pin missing from the LEF files it is given. `make check-block` holds every instance pin of each routed netlist on the structural netlist's net and runs the routed netlist in Icarus over all 65,536 input states of the four columns against trenza/equations.py, with our Verilog models and, for trz_slice4, the kit's functional models. A tied input's vector bit drives nothing, and the column is judged with the input at its tie level.

## Liberty and Verilog

lib/ holds the Liberty of both libraries at the two locked corners, tt_025C_1v80 and ss_100C_1v60, and verilog/ a model of every cell with a transistor. `make models` writes both under build/ with `trenza views --lib` and `trenza views --verilog`, and `make views` copies them over the committed ones, which signoff's rebuilt check compares with a fresh build. Every figure comes from our own ngspice runs (trenza/characterise.py) on build/extracted/CELL.spice, the netlist that `signoff extract` writes and that signoff's own checks simulate.

- One ngspice process serves one cell at one corner, in its own folder under build/characterise, with one thread. A pool as wide as the machine runs them, and `make test` runs the pools of the two libraries side by side.
- An input pair is driven as a DCVSL driver drives it, both rails ramping together and crossing at 50 %. One transient of a pair gives the tables of both rails and both outputs, and each rail has its own timing and internal_power groups with its own sense (A1 to X of oa22 is positive unate, A1_N to X negative unate). The inputs of xnor2 are non-unate, and their tables hold the slower of the two input edges, each timed from rest and after an earlier opposite edge as below.
- Each pair is pulsed: from the operating point of a side state it switches one way, settles for the window of the grid point, and switches back. Every edge is timed twice, from rest as the first edge of its own pulse and after an earlier opposite edge of the same pair as the second edge of the opposite pulse, and each point of the delay, transition and energy tables takes the larger of the two. An operating point leaves a tree node that the side state cuts off at its leakage level, where a switch leaves it near a threshold below VDD, so in xnor2 an A edge that must charge that node through the tree comes later after a switch than from rest.
- The first run measures the leakage of every input state, checks each output against the cell's function there, and times every side state of each pair at one grid point (slew 122 ps, load index 3), ranking it by the slower of its two cases. The second run sweeps the grid in the slowest side state. One side state serves both outputs where it lies within 1 % of each output's slowest.
- The grid is the kit's seven hd slews (10 ps to 1.5 ns, 20 to 80 %) by seven loads from 0.5 fF to 128 fF for each step of drive, in equal ratios. Delays are taken at 50 %, the kit's thresholds.
- Internal energy is what the cell's supply delivers over an edge's share of its pulse beyond leakage and the C V^2 of the loads that the edge charges. Both outputs of a DCVSL cell switch in every transition, so each takes half. A deck of its own with a 1 ps step gives the energy of trz16_dcvs_ao221_2's B1-rising slot, where X rises unwatched, within 10 % at grid point [6][6]; at [3][3] the characteriser's 0.104 pJ is 12.6 % over that deck's 0.092 pJ, a listed miss of tests/test_built.py (local run on the build of commit 011b04c). tests/test_built.py pulses A of the extracted trz_dcvs_xnor2_1 at ss with B low in a deck of its own, and holds the Y_N fall after the second edge to the Liberty's [0][0] within 5 % or 2 ps and the characteriser's delay and energy of that edge within 2 and 5 %. Input capacitance is a pin's charge over its edges from rest at the sharpest edge and lightest load, over the supply.
- The Verilog model gives the function in the true inputs, drives x on both outputs while a rail pair is equal, and holds a specify block with every path's rise and fall delay from the middle entry of the tt tables.
- trz16_tie_1 has no input. One operating point gives its leakage and its levels with open outputs, where each must be within 10 % of its rail, and with 10 uA drawn from HI and sunk into LO, which the characterisation result keeps as loaded_v. Its Liberty gives HI the function 1 and LO the function 0, with no arc, and its model assigns the constants.
- The tap and the filler have a Liberty cell with area and supplies only, marked dont_use, and a model with the supply ports only, as the kit's fill_1 has.

The Liberty is written and read with liberty-parser from PyPI, which formats Liberty groups and parses them back, so that the writer builds groups rather than text and the Verilog writer reads its delays with the same parser.

## The t16 template

templates/t16.toml is the rule table that drawing reads; templates/hd.toml describes the source rows in the same form. `Template.load("t16")` refuses a missing or unknown key, a value off the 5 nm grid and a value that the kit's rules forbid.

| item | value |
|---|---|
| row height | 5.44 um, 16 tracks of 0.34 um |
| site | trz16, 0.46 x 5.44 um |
| li1 pin tracks | x = 0.23 + k * 0.46, y = 0.17 + k * 0.34 |
| met1 rails | 0.48 um, centred on the row edges |
| nwell | from 2.63 um to 0.19 um past the top edge |
| n and p diffusion bands | 0.275 to 2.275 um and 2.825 to 5.165 um |
| gate pitch | 0.46 um, gates on the x tracks |
| implants, logic class | NSDM below 2.63 um, PSDM above |
| implants, tap class | reversed over the taps (PSDM 0.19 to 1.19 um, NSDM 4.25 to 5.25 um) |
| tap pitch | 14 um |

Gates sit on the x tracks and diffusion contacts on the site boundaries, so an input pin can sit on its gate contact. An output strap jogs one half site to reach a track.

## Use

`make` creates build/venv with Python 3.11 and installs the package there with z3-solver, klayout, liberty-parser, pytest and pytest-xdist, then rebuilds only what changed. `. build/venv/bin/activate` puts `trenza` on PATH, and `pip install .` in any Python 3.11 environment installs the package with its templates.

```
make layouts      # only the layouts, their GDS and the LEF (the build of the layout faults)
make prove        # z3: eq. (7) equals form (4) and eq. (8) equals form (5)
make check-pins   # every pin of every built cell on the track grid with room for an mcon and a via to metal2, and for
                  # the trz16 cells, partners and gates mirrored
make macros       # places and routes trz16_cmp42_opt and trz16_cmp42_orig with OpenROAD-flow-scripts, and writes their
                  # GDS under build/macros and their LEF under build/lef
make block        # places and routes slice4 and trz_slice4 with OpenROAD-flow-scripts in build/block (doc/slice4.md)
make check-block  # every pin of both routed blocks on its net, and an Icarus run of every column
make models       # extraction, characterisation, Liberty and Verilog under build/
make views        # copies the rebuilt LEF, Liberty and Verilog over the committed ones
make bench        # retarget times of the three DCVSL central cells beside bench/retarget_before.toml, the
                  # characterisation time of trz16_dcvs_oa22_2 at tt, each on one core, and the kit bench's tables
```

.ci/run does the same on a clean clone: it installs make from Debian, checks that the tools below are on PATH, runs `make venv` and then `make test`. doc/ci_times.md holds the step times of the last measured CI run. A 2-core run of .ci/run on a clean clone at commit c68c617, under taskset on two cores, took 886 s, with characterisation 293 s and the two signoff runs 397 s; that commit had no trz_slice4 and no macros.

After `make`, the program is build/venv/bin/trenza; `. build/venv/bin/activate` puts it on PATH. The command line (`trenza COMMAND --help` lists the options and their values), from the top of the repository:

```
trenza retarget src/hd/trz_dcvs_ao221_1.mag --template templates/t16.toml --fold 2 -o out/t16
trenza draw trz16_inv_4 --template templates/t16.toml -o out/t16
trenza gds out/t16/trz16_inv_4.mag --template templates/t16.toml -o out/gds/trz16_inv_4.gds
trenza source src/hd/trz_dcvs_oa22_1.tcl
trenza check out/t16/trz16_dcvs_ao221_2 --corners tt,ss
trenza views out/t16 --lef --lib --verilog
```

out/ is the user's. The library build keeps its layouts in build/t16 and its netlists in build/extracted, where no line above writes, and `make` never reads out/. `trenza source` redraws a source cell of the trz library in place, as `make` does, and rewrites its .mag only where the drawing changed.

`trenza retarget` and `trenza draw` print what they wrote (cell, size in sites and um2, transistors, pins), and the retargeter reports its stages and routes on stderr as it goes. Before it writes a cell, the retargeter reads it back and refuses it where a pin or a gate has no partner at its mirror image, by the rule of `make check-pins`.

`trenza check FOLDER/CELL` extracts that one layout with `signoff extract` in a scratch folder of its own, against the CDL of the library cell of the same family and drive (or `--schematic`), and runs the project's checks on it: the pin grid, mirror and landings, rail balance, and the margin bench at each named corner with both skews. It prints each figure beside the specification's limit, ends with PASS or FAIL, exits 1 on a FAIL, and names the configuration and command that sign the cell off. Mismatch samples, DRC, LVS and Liberty are left to `signoff run`.

`trenza views` writes into its folder, or where `-o` says. With `--lib` it extracts the folder's own layouts in the same kind of scratch folder and characterises those netlists; the library build passes `--netlists build/extracted` instead, the netlists that `signoff extract` wrote for signoff's own checks. Only `make views` copies views over the committed lef/, lib/ and verilog/.

The Python API follows the command line:

```python
from trenza import Template, read_mag
read_mag(p).retarget(Template.load('t16'), fold=2).write_mag(q)
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the routed block, our own benches and the planted faults. signoff/trz16.toml and signoff/trz.toml configure it for the two libraries, and each includes its locked specification (signoff/trz16.limits.toml, signoff/trz.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. While signoff/pending holds a row, the best verdict is SIGNOFF OPEN and no release is cut.

The faults are patches under tests/faults/ that signoff applies to a copy of the project. The retargeter reads back every cell that it draws before it writes it, so it refuses each of its own planted faults in the build, before `make check-pins` or lvs could see them:

| fault | caught by |
|---|---|
| a pin label half a track off the grid | `make layouts`, whose retargeter says the label "touches 2 separate li1 shapes" |
| the Q and Q_N latch drain diffusions merged below the latch gates | `make layouts`, whose retargeter says a gate "does not split its strip into two pieces" |
| A1 and C1 (Carry_N) of ao221 swapped by the pin mapping | `make layouts`, whose retargeter says the cell "breaks the mirror rule" |
| Carry and Carry_N crossed into C1 and C1_N of the optimized macro by the netlist writer, with its CDL left right | the spec row opt_mismatches |
| the !Carry term dropped from eq. (8) | `make prove`, which prints the counterexample |

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of every view |
| Magic 8.3 with the sky130A tech | drawing the sources, GDS writing, and inside signoff for DRC and extraction |
| netgen | LVS, inside signoff |
| KLayout (the klayout Python package) | the implant bands of the GDS, and the GDS reading of make check-pins |
| ngspice 45 | the margin bench, the second simulations of the tests, and inside signoff |
| z3-solver | make prove |
| Icarus Verilog | the unit test of the Verilog models, and make check-block |
| OpenROAD-flow-scripts, OpenROAD and OpenSTA | placement, routing and timing of slice4 and trz_slice4 (`make block`) |

Every package that the brief names is served here, so nothing stands in for one.

## Layout

| folder | holds |
|---|---|
| trenza/ | the package: template, geometry, .mag reader and writer, topology, planner, router, drawing engine, GDS finishing, views, equations, proof |
| trenza/checks/ | the margin and balance benches, make check-pins and make check-block |
| templates/ | template rule tables (t16, and hd for the source rows) |
| src/hd/ | Magic Tcl sources of the trz cells, and the .mag each writes |
| cells/ | CDL schematics, written directly |
| plans/ | placement plans of the drawn trz16 cells |
| lef/, verilog/ | committed views |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests; our own inputs in tests/cases/, inputs from elsewhere in tests/fixtures/, fault patches in tests/faults/, the audit's mutations in tests/mutations/ |
| platform/trz16/ | the OpenROAD-flow-scripts platform of trz16 rows |
| block/ | the column plans of slice4 and trz_slice4, their generated netlists and flow configurations |
| doc/ | design review table, the blocks, CI times and the audit of our own checks |
