Design review
=============

The plan was reviewed before any design work against the brief and the plan alone. Each row is a fault shown with a failing case, and the plan was changed for it. Rows 11 and 12 come from a second review of the plan, row 13 from a sizing run of the margin bench, row 14 from the first place and route of slice4, rows 15 to 19 from the review of the plan's Density section, which draws one strip per device column, row 20 from the first place and route of the dense cells, rows 21 and 22 from the first place and route of trz_slice4, rows 23 to 26 from the nor2 cells, the compressor macros and their first sign-off, rows 27 and 28 from a trial of trenza on a fresh clone as a new user would run it, and row 29 from a timing run of xnor2 after an earlier switch. A row whose last column says "not covered yet" names a part that is not built, and signoff/pending holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``retarget trz_dcvs_ao221_1.mag --fold 2`` gives each reversed copy of a series chain its own internal nodes, so the cell is two parallel stacks. netgen merges parallel devices only, so it fails LVS against the drive-2 CDL.
     - serious
     - Every copy of an internal node of a series stack is contacted and strapped in li1 to its twins.
     - ``--fold 2`` of both cells is the library build, which signoff's lvs judges, and tests/test_retarget.py matches ``--fold 1 --drive 2`` of ao221 and oa22 with the same CDL in ``signoff extract``. At drives 1 and 2 every device takes one column, so the copies of a node meet in one strip; row 18 covers the strap where copies stand in different columns.
   * - 2
     - trz16_tap_1 under the logic cells' implant bands: NSDM over its substrate tap and PSDM over its well tap break n/psdm.8.
     - serious
     - templates/t16.toml holds an implant map for each cell class. The tap class has PSDM over the substrate tap and NSDM over the well tap, and both classes meet the cell sides at the same heights.
     - ``signoff run signoff/trz16.toml``: drc of trz16_tap_1 and abutment of trz16_tap_1 with trz16_inv_4 in every flip. tests/test_finish.py checks the bands of each class in the finished GDS.
   * - 3
     - ao221's complementary path (three 0.42 um nfets in series) against a 0.42 um load pfet at ss holds Q at 1.01 V and escapes only after 2.8 ns, and the planned bench could not see it. The figures are the plan review's (its row 3); we did not re-run them.
     - serious
     - Series paths of three started at 0.65 um, which row 13 found too narrow at the fs skew; every tree device of ao221 is now 1.0 um as two 0.5 um fingers. The margin bench also judges the contention level and the flip time of the weakest path, at both skews and with mismatch.
     - The margin bench (trenza/checks/margin.py) in both configurations: spec rows pulldown_flips, latch_rail_gap, pulldown_contention, pulldown_skew_contention, pulldown_flip_time and, for trz16, pulldown_mismatch.
   * - 4
     - The resizer of the flow may swap pins whose exchange leaves the Liberty function unchanged (A1_N with B1_N of oa22), change drives, remove buf_8 or add port buffers, and routed LVS compares against the changed netlist.
     - serious
     - Every instance dont_touch, SKIP_PIN_SWAP=1, DONT_BUFFER_PORTS=1, no buffer removal, and Verilog models that drive x while a pair is equal.
     - block/slice4.mk and block/trz_slice4.mk set every instance and signal net dont_touch and turns pin swap, buffering, resizing and buffer removal off. ``make check-block`` compares every instance pin's net in each routed block with its structural netlist and runs the routed netlist in Icarus over every input of every column.
   * - 5
     - One ngspice process per arc loads the models 212 times and runs 20,776 transients, far over the CI budget. The counts are the plan review's (its row 5), from the planned arcs and grid.
     - serious
     - One process per cell and corner, one transient per pair and edge, the slowest side state found at one grid point.
     - trenza/characterise.py: one ngspice process per cell and corner, the side states searched at one grid point, and doc/ci_times.md with the characterisation step of each clean-clone run.
   * - 6
     - signoff/trz.toml is of kind cells, so its liberty, logic and arcs checks and its routed block need Liberty for the source cells.
     - serious
     - lib/trz__tt_025C_1v80.lib and lib/trz__ss_100C_1v60.lib are views of the source library, characterised the same way.
     - ``signoff run signoff/trz.toml`` judges the three drive-1 sources in drc, abutment with the kit's cells, lvs, pex, lef, original, logic, liberty, arcs and the margin rows, with lib/trz__tt_025C_1v80.lib and lib/trz__ss_100C_1v60.lib, and its routed block trz_slice4.
   * - 7
     - A patched retargeter with no fault build keeps the clean build, and with ``make`` as the build the merged-diffusion cell crashes extraction before LVS is judged.
     - moderate
     - ``make layouts`` remakes only the layouts, their GDS and the LEF, and is the build of every layout fault. The pin check reads build/.
     - ``signoff run signoff/trz16.toml``, check faults: pin_off_grid, merged_diffusion and ao221_pin_swap. Since the retargeter reads back every cell before it writes it (row 27), it refuses all three itself, so ``make layouts`` is the command that catches each, with the words of its refusal.
   * - 8
     - ngspice 45 here is built with OpenMP, so one unpinned run uses more than one core.
     - moderate
     - ``set num_threads=1`` in every deck and in ``[spice] init`` of both configurations.
     - Both configurations set it, and the margin bench writes its own start-up file with ``set num_threads=1``.
   * - 9
     - The compressor macros with no tap fail Magic's latch-up rules (a tap within 15 um of every diffusion).
     - moderate
     - Each macro holds a trz16_tap_1 in its row, trz16_cmp42_orig one in each half of its 30.36 um row.
     - drc of trz16_cmp42_opt and trz16_cmp42_orig in ``signoff run signoff/trz16.toml``.
   * - 10
     - ``trenza check`` on a cell outside the library reads or overwrites the library's extracted netlist.
     - moderate
     - ``trenza check`` extracts in a scratch folder with its own configuration, and refuses a netlist of another layout.
     - tests/test_check.py: ``trenza check`` on a retargeted cell outside the library passes at tt and ss and leaves build/ unchanged, a pin moved half a track by a patch makes it FAIL, and a netlist is refused where its layout is newer, its GDS changed, it is older than the GDS, it came from another file or it holds another cell.
   * - 11
     - ``trenza views out/alt --lib`` after ``retarget ... --fold 1 --drive 2 -o out/alt`` characterises build/extracted/CELL.spice, which the library build extracted from the ``--fold 2`` layout, so the Liberty belongs to another layout of the same name.
     - moderate
     - ``trenza views`` extracts the layouts of its folder through the same scratch configuration as ``trenza check``, and refuses to characterise a netlist whose layout is not the one in the folder.
     - tests/test_cli.py: ``trenza views`` with ``--lib`` on a folder of its own characterises a netlist extracted in its scratch folder and leaves build/ unchanged, and the README's ``trenza views out/t16 --lef --lib --verilog`` runs as written. The library build passes ``--netlists build/extracted``.
   * - 12
     - The mirror test compares only pins. A retargeter error that puts the right-hand load pfet and output inverter two columns from their mirrored places passes LVS, DRC and rails_balanced.
     - moderate
     - The mirror test also holds every tree gate, load pfet and output-inverter finger within one grid step of its partner's mirror image, with a test case just past that limit.
     - ``make check-pins`` (trenza/checks/pins.py) holds every transistor gate of a DCVSL cell within one grid step of a gate of the same type and width at its mirror image, and tests/test_pins.py has the cases just inside and just past that step.
   * - 13
     - ao221's complementary path of three 0.65 um nfets against a 0.42 um load pfet with the fs models at 1.6 V and 100 C holds its node at 49.5 % of the supply, over the specification's 35 % limit of pulldown_skew_contention (schematic run of the margin bench at commit 70d939e). At 0.84 um it holds 28.0 %, and at 0.9 um the two-high true tree becomes the weakest path at 26.2 %.
     - serious
     - Every tree device of ao221 is 1.0 um for each step of drive, as two 0.5 um fingers, so that the true and complementary trees stay the same size and their gates can mirror. The fs section of the kit's combined library is the one with the slow nfet, so the bench runs both skews and keeps the worse.
     - The margin rows of trz_dcvs_ao221_1 and trz16_dcvs_ao221_2 in both configurations. Every tree device of ao221 is two 0.5 um fingers for each step of drive.
   * - 14
     - slice4 through OpenROAD: detailed routing finds no access point (DRT-0073) on ten input pins of ao221, oa22 and xnor2, because an mcon on the pin's li1 with its metal1 pad cannot keep 0.14 um from the cell's own metal1. The first place and route of the block found it, and no cell check could.
     - serious
     - The cell router reserves a landing at every pin centre (a 0.29 um metal1 pad and its spacing, and the cut's mcon spacing), which no metal1 of any net may enter.
     - ``make check-pins`` reports a pin with no mcon place in the built GDS, with tests just inside and just past each spacing, and the pins that the block router could not reach as a case. ``signoff run signoff/trz16.toml`` check routed on slice4.
   * - 15
     - dcvs_ao221_2 with its 2.0 um output pfet over a tree column: a tree gate over a full-height strip is contacted at 2.55 um at the lowest (licon.14), so the pfet diffusion starts no lower than 3.35 um and 1.82 um is left under 5.165 um.
     - serious
     - The output pfets stay over their output nfets in the outer columns with a shared gate. Only the latch pfets stand over the trees, contacted on a row of their own at 3.91 um. Tree gates are contacted at 2.55 and 3.23 um over 2.0 um strips.
     - drc of the three retargeted cells in ``signoff run signoff/trz16.toml``.
   * - 16
     - The first bounds (16 sites for ao221_2, 13 for oa22_2) hold only with no gate mirror. With every gate within one step of a same-type gate at its mirror image the n band needs 19 sites for ao221_2 and 16 for oa22_2.
     - serious
     - Bounds of 20, 16 and 13 sites, the geometric mirror rule, and no fixed VGND centre. The order search (trenza/symmetry.py) lets a gate mirror any gate of the same type and size, takes the fewest breaks and then the most input pairs opposite, and lets the tree's VGND ends share the output nfets' VGND contacts where the strips are equal.
     - The LEF sizes and signoff's area figures of the three cells, and ``make check-pins``.
   * - 17
     - At 16 or 17 sites every arrangement of ao221_2 gives Q_N two contact columns and Q one, the split that measured 27.6 % against rails_balanced's 10 % in the plan review (its row 13).
     - moderate
     - Equal column counts from 18 sites, or a matched stub on the lighter node. The cells now take 18, 12 and 12 sites, the cross-coupling of the latch is drawn by the planner, and the router adds straight li1 stubs to the lighter latch node until the two match in wiring capacitance estimated from the kit's area and fringe values.
     - rails_balanced in ``signoff run signoff/trz16.toml``.
   * - 18
     - With every device of drives 1 and 2 in one column, no stack has copies in different columns, so a patch that drops the internal-node strap of row 1 passes every check.
     - moderate
     - A drive-4 case with its own CDL folds the trees into two columns per device, and is matched in ``signoff extract``.
     - tests/test_retarget.py matches ``--fold 1 --drive 4`` of oa22 with tests/cases/dcvs_oa22_4.cdl. The same test of ao221 with tests/cases/dcvs_ao221_4.cdl is a listed miss, because no net order routes ao221 at drive 4 (brief:tool:retarget_drive_4).
   * - 19
     - The 5 s a cell bound had no support: the retarget of ao221 took 36 s, 71 % of it in the A* router, in the plan review (its row 15), at a commit it does not name. Our own measurement at commit e7f5271, with /usr/bin/time on one cell at a time, took 66.56 s (bench/retarget_before.toml); we have no run that gives 36 s.
     - moderate
     - The time is a benchmark with a goal, measured before and after in ``make bench``, never a timed test.
     - ``make bench`` prints the retarget time of each central DCVSL cell beside the one recorded at commit e7f5271 (bench/retarget_before.toml).
   * - 20
     - slice4 with the dense cells: detailed routing finds no access point (DRT-0073) on B1_N of ao221, whose landing kept 0.17 um from a via 0.46 um away on the same row. The block router lands with the kit's 0.29 x 0.23 um L1M1_PR pad and grows it along its horizontal metal1 track to the least area, 0.37 um, which leaves 0.13 um.
     - serious
     - The cell router keeps the grown pad clear as well as the square, and ``make check-pins`` asks for the grown pad where it asked for any of the square and the two narrow pads.
     - ``make check-pins``, with tests just inside and just past the spacing on each side, and ``signoff run signoff/trz16.toml`` check routed on slice4.
   * - 21
     - trz_slice4 through OpenROAD: detailed routing finds no access point (DRT-0073) on A1 of oa22 and B1_N of ao221. In the source cells Q_N climbed in metal1 beside A1 and A2 of oa22 and beside C1 of ao221, and the mcons of the internal nets on row 2 kept 0.18 um from the cut of a pin on track 3.
     - serious
     - The internal nets of the source cells run on metal1 rows at 0.495 and 0.82 um, which keep 0.14 um from the pads of pins on track 3, and Q_N climbs to row 6 only where no landing is within reach. ``make check-pins`` checks the landings of the source cells too, with the mirror rule left out, because the halves of a source cell stand in sequence.
     - ``make check-pins``, tests/test_pins.py with the source layouts before the change as the failing case, and ``signoff run signoff/trz.toml`` check routed on trz_slice4.
   * - 22
     - trz_slice4 after row 21: every pin has a landing, but detailed routing keeps six metal1 spacing faults at B1_N and B2_N of ao221 after 15 iterations. M2 crossed over both pins on track 4, and a via to metal2 on the pin (M1M2_PR, 0.32 x 0.26 um pad) keeps 0.125 um from the row-2 pad under it, so the pin has no way up.
     - serious
     - B1_N and B2_N rise in li1 to track 5, where a via pad fits between M2 on track 4 and Q_N on track 6. ``make check-pins`` asks of every landing a via pad to metal2 on it or one metal1 track above or below it.
     - ``make check-pins``, with tests just inside and just past the spacing above and below and the layout of this run as the failing case (B1_N). The check finds a way up for B2_N along its li1 on track 3, where the router also kept two faults, so it may pass a pin that the router still fails on.
   * - 23
     - trz16_dcvs_nor2_2 in the Liberty: the complement of Y = !(A | B) was written as ``!!(A | B)``, which OpenSTA refuses (STA-1131), so every flow that reads lib/trz16__*.lib stopped at its first step.
     - serious
     - The Liberty writer puts a complement of a negated function in parentheses, ``!(!(A | B))``.
     - tests/test_liberty_view.py reads a library with nor2 in OpenSTA, and the liberty check of ``signoff run signoff/trz16.toml``.
   * - 24
     - trz16_cmp42_orig on two rows of 33 sites: the flipped second row puts a VGND rail at each edge of the macro with nothing between them, and the flow's final report refuses the grid (PSM-0069, VGND not connected).
     - moderate
     - One row of 66 sites, the rails each one piece, with a tap in each half of the row.
     - The macro flow in ``make macros`` and drc and lvs of the macro in ``signoff run signoff/trz16.toml``.
   * - 25
     - A macro one row high has a single row of global routing cells, so the global router finds no vertical resources and stops with congestion (GRT-0116) on a 14.26 um row with 12 nets.
     - moderate
     - The macros' global route may overflow (``-allow_congestion``, layer adjustment 0.1), and the detailed router clears every violation.
     - The detailed router's count of violations in build/block/NAME.flow.log, and drc of both macros in ``signoff run signoff/trz16.toml``.
   * - 26
     - The source cells beside the kit's cells on hd rows: every kit hd cell carries HVTP from 1.25 um to its top edge over its whole width and ours carry none, so where a kit cell ends over one of ours and another kit cell starts under it at the same x, the two HVTP bands touch only at a corner (hvtp.1 and hvtp.2 in signoff's abutment array once nor2 joined the library and the sample changed).
     - serious
     - None yet. An HVTP band with holes over our pfet gates moves the same corners to the edges of the holes when rows stack, and pfet_01v8_hvt loads change the device of the brief's latch, so the fix goes through the plan's review first.
     - Not covered yet: trz:abutment in signoff/pending.
   * - 27
     - A tree whose halves end on different nets (the true tree of an AND2, a series stack from Q_N to VGND) nests at drive 4 with its diffusion break on one side only: six tree gates stand left of the centre and two right, and ``trenza retarget`` exits 0.
     - serious
     - The copies are nested with a break on both sides at once wherever one side needs it, every other copy reversed where that saves breaks. Before it writes a cell, the retargeter reads it back and refuses it where a pin or a gate has no partner at its mirror image, by the rule of ``make check-pins``.
     - tests/test_retarget.py: the AND2 at drive 4 passes the rule and ``make check-pins``, the nesting as it was is refused with nothing written, and the read-back finds the pins and gates of a source cell, whose halves stand in sequence.
   * - 28
     - The README's own example, ``trenza retarget src/hd/trz_dcvs_ao221_1.mag --template templates/t16.toml --fold 2 -o out/t16``, overwrote the library's trz16_dcvs_ao221_2.mag (built with ``--match-rails``), and the next ``make`` took it as up to date, so its GDS, LEF and Liberty carried a latch 5.6 % out of balance.
     - serious
     - The library build keeps its layouts in build/t16, where no command line of the README writes, and ``make`` never reads out/.
     - tests/test_cli.py: the README's retarget example, and one that writes a cell of the library's name, leave a built layout and its GDS byte for byte as they were, and ``make`` runs nothing after them.
   * - 29
     - Transients started from rest, leaving xnor2's cut-off tree node at leakage level; after an A switch, Y_N fell 6.9 % past ss tables.
     - moderate
     - Edges are also timed after an opposite edge; tables take the slower.
     - tests/test_built.py pulses xnor2's A.
