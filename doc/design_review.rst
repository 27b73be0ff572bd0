Design review
=============

The plan was reviewed before any design work against the brief and the plan alone. Each row is a fault shown with a failing case, and the plan was changed for it. Rows 11 and 12 come from a second review of the plan, row 13 from a sizing run of the margin bench, and row 14 from the first place and route of slice4. A row whose last column says "not covered yet" names a part that is not built, and signoff/pending holds it.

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
     - ``--fold 2`` of both cells is the library build, which signoff's lvs judges, and tests/test_retarget.py matches ``--fold 1 --drive 2`` of oa22 with the same CDL in ``signoff extract``. ``--fold 1 --drive 2`` of ao221 is a listed miss there, because no net order routes it since every pin keeps an mcon landing (row 14). The fold stacks copies in one column, and each column's strap joins every copy of its node.
   * - 2
     - trz16_tap_1 under the logic cells' implant bands: NSDM over its substrate tap and PSDM over its well tap break n/psdm.8.
     - serious
     - templates/t16.toml holds an implant map for each cell class. The tap class has PSDM over the substrate tap and NSDM over the well tap, and both classes meet the cell sides at the same heights.
     - ``signoff run signoff/trz16.toml``: drc of trz16_tap_1 and abutment of trz16_tap_1 with trz16_inv_4 in every flip. tests/test_finish.py checks the bands of each class in the finished GDS.
   * - 3
     - ao221's complementary path (three 0.42 um nfets in series) against a 0.42 um load pfet at ss holds Q at 1.01 V and escapes only after 2.8 ns, and the planned bench could not see it.
     - serious
     - Series paths of three started at 0.65 um, which row 13 found too narrow at the fs skew; every tree device of ao221 is now 1.0 um as two 0.5 um fingers. The margin bench also judges the contention level and the flip time of the weakest path, at both skews and with mismatch.
     - The margin bench (trenza/checks/margin.py) in both configurations: spec rows pulldown_flips, latch_rail_gap, pulldown_contention, pulldown_skew_contention, pulldown_flip_time and, for trz16, pulldown_mismatch.
   * - 4
     - The resizer of the flow may swap pins whose exchange leaves the Liberty function unchanged (A1_N with B1_N of oa22), change drives, remove buf_8 or add port buffers, and routed LVS compares against the changed netlist.
     - serious
     - Every instance dont_touch, SKIP_PIN_SWAP=1, DONT_BUFFER_PORTS=1, no buffer removal, and Verilog models that drive x while a pair is equal.
     - block/config.mk sets every instance and signal net dont_touch and turns pin swap, buffering, resizing and buffer removal off. ``make check-block`` compares every instance pin's net in the routed slice4 with block/slice4.v and runs the routed netlist in Icarus over every input of every column.
   * - 5
     - One ngspice process per arc loads the models 212 times and runs 20,776 transients, far over the CI budget.
     - serious
     - One process per cell and corner, one transient per pair and edge, the slowest side state found at one grid point.
     - trenza/characterise.py: one ngspice process per cell and corner, the side states searched at one grid point, and doc/ci_times.md with the characterisation step of each clean-clone run.
   * - 6
     - signoff/trz.toml is of kind cells, so its liberty, logic and arcs checks and its routed block need Liberty for the source cells.
     - serious
     - lib/trz__tt_025C_1v80.lib and lib/trz__ss_100C_1v60.lib are views of the source library, characterised the same way.
     - ``signoff run signoff/trz.toml`` judges the three drive-1 sources in drc, abutment with the kit's cells, lvs, pex, lef, original, logic, liberty, arcs and the margin rows, with lib/trz__tt_025C_1v80.lib and lib/trz__ss_100C_1v60.lib. Its routed block is not covered yet (trz:routed).
   * - 7
     - A patched retargeter with no fault build keeps the clean build, and with ``make`` as the build the merged-diffusion cell crashes extraction before LVS is judged.
     - moderate
     - ``make layouts`` remakes only the layouts, their GDS and the LEF, and is the build of every layout fault. The pin check reads build/.
     - ``signoff run signoff/trz16.toml``, check faults: pin_off_grid (caught by ``make check-pins``), merged_diffusion and ao221_pin_swap (caught by lvs), each built with ``make layouts``.
   * - 8
     - ngspice 45 here is built with OpenMP, so one unpinned run uses more than one core.
     - moderate
     - ``set num_threads=1`` in every deck and in ``[spice] init`` of both configurations.
     - Both configurations set it, and the margin bench writes its own start-up file with ``set num_threads=1``.
   * - 9
     - The compressor macros with no tap fail Magic's latch-up rules (a tap within 15 um of every diffusion).
     - moderate
     - Each macro holds a trz16_tap_1.
     - Not covered yet: drc of both macros (brief:macro:trz16_cmp42_opt, brief:macro:trz16_cmp42_orig).
   * - 10
     - ``trenza check`` on a cell outside the library reads or overwrites the library's extracted netlist.
     - moderate
     - ``trenza check`` extracts in a scratch folder with its own configuration, and refuses a netlist of another layout.
     - Not covered yet: brief:tool:check.
   * - 11
     - ``trenza views out/alt --lib`` after ``retarget ... --fold 1 --drive 2 -o out/alt`` characterises build/extracted/CELL.spice, which the library build extracted from the ``--fold 2`` layout, so the Liberty belongs to another layout of the same name.
     - moderate
     - ``trenza views`` extracts the layouts of its folder through the same scratch configuration as ``trenza check``, and refuses to characterise a netlist whose layout is not the one in the folder.
     - Not covered yet: brief:tool:views_scratch.
   * - 12
     - The mirror test compares only pins. A retargeter error that puts the right-hand load pfet and output inverter two columns from their mirrored places passes LVS, DRC and rails_balanced.
     - moderate
     - The mirror test also holds every tree gate, load pfet and output-inverter finger within one grid step of its partner's mirror image, with a test case just past that limit.
     - ``make check-pins`` (trenza/checks/pins.py) holds every transistor gate of a DCVSL cell within one grid step of a gate of the same type and width at its mirror image, and tests/test_pins.py has the cases just inside and just past that step.
   * - 13
     - ao221's complementary path of three 0.65 um nfets against a 0.42 um load pfet with the fs models at 1.6 V and 100 C holds its node at 49.5 % of the supply, over the specification's 35 % limit of pulldown_skew_contention (schematic run of the margin bench). At 0.84 um it holds 28.0 %, and at 0.9 um the two-high true tree becomes the weakest path at 26.2 %.
     - serious
     - Every tree device of ao221 is 1.0 um for each step of drive, as two 0.5 um fingers, so that the true and complementary trees stay the same size and their gates can mirror. The fs section of the kit's combined library is the one with the slow nfet, so the bench runs both skews and keeps the worse.
     - The margin rows of trz_dcvs_ao221_1 and trz16_dcvs_ao221_2 in both configurations. Every tree device of ao221 is two 0.5 um fingers for each step of drive.
   * - 14
     - slice4 through OpenROAD: detailed routing finds no access point (DRT-0073) on ten input pins of ao221, oa22 and xnor2, because an mcon on the pin's li1 with its metal1 pad cannot keep 0.14 um from the cell's own metal1. The first place and route of the block found it, and no cell check could.
     - serious
     - The cell router reserves a landing at every pin centre (a 0.29 um metal1 pad and its spacing, and the cut's mcon spacing), which no metal1 of any net may enter.
     - ``make check-pins`` reports a pin with no mcon place in the built GDS, with tests just inside and just past each spacing, and the pins that the block router could not reach as a case. ``signoff run signoff/trz16.toml`` check routed on slice4.
