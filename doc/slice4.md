# slice4 and trz_slice4

slice4 is four 4:2 compressor columns built from the trz16 row cells, placed and routed by OpenROAD-flow-scripts on our own platform, platform/trz16. Columns c0, c1 and c3 use the optimized form, eqs. (7) and (8), c0 at drive 1 and c1 and c3 at drive 2. c3 has no fourth partial product, and trz16_tie_1 holds its X4 at 0. Column c2 takes the original forms (4) and (5), so that the block uses nor2 and xnor2 too, and trz16_buf_8 drives every output. trz_slice4 is the same four columns built from the trz source cells at drive 1 on the kit's hd rows, on the kit's own sky130hd platform, so that the source library has a routed block of its own. The column plans are block/slice4.toml and block/trz_slice4.toml, and `python -m trenza.block PLAN --lef LEF ... -o NETLIST` writes each structural netlist from its plan, after it has found every placed cell and pin in the LEF files.

## Columns

| column | form | Carry | Sum |
|---|---|---|---|
| c0 | optimized | trz16_dcvs_oa22_1 with A1, A2, B1, B2 = X1, X2, X3, X4 | trz16_dcvs_ao221_1 with the same inputs and C1 = Carry_N, C1_N = Carry |
| c1 | optimized | trz16_dcvs_oa22_2, as in c0 | trz16_dcvs_ao221_2, as in c0 |
| c2 | original | trz16_dcvs_nor2_2 of trz16_dcvs_nor2_1 on (X1, X2) and on (X3, X4) | trz16_dcvs_nor2_2 of trz16_dcvs_xnor2_1 on (X1, X2) and trz16_dcvs_xnor2_2 on (X3, X4), read from its Y_N |
| c3 | optimized, X4 = 0 | trz16_dcvs_oa22_2, with B2 and B2_N from trz16_tie_1's LO and HI | trz16_dcvs_ao221_2, the same |

Each partial product enters single-rail, and a trz16_inv_4 makes its complementary rail. The first level of c2 is at drive 1 and the NORs that drive its outputs at drive 2, with one XNOR2 at drive 2, so that the block holds both drives of every DCVSL cell. Every output port is driven by a trz16_buf_8 from the net of the port's name with _unbuffered. An optimized column holds 8 instances, the tied one 8 and the original one 12, 36 in all. The rails that nothing reads stay open: X_N of every Sum cell, Y_N of the Carry nor2 in c2 and Y of its Sum nor2.

trz_slice4 takes trz_dcvs_oa22_1, trz_dcvs_ao221_1, trz_dcvs_nor2_1 and trz_dcvs_xnor2_1 in the same places, sky130_fd_sc_hd__inv_2 for the complementary rails, and a sky130_fd_sc_hd__buf_2 on each output, which the cell drives through the net of the port's name with _unbuffered. An optimized column holds 8 instances and the original one 12, 36 in all.

## Ports

| port | direction | meaning |
|---|---|---|
| ck_x1 to ck_x4 | input | the four partial products of column k; c3 has no c3_x4 |
| ck_sum | output | Sum of column k, true rail |
| ck_carry | output | Carry of column k, true rail |
| VDD, VSS | supply | met5 straps of the power grid |

## Flow

`make block` runs the flow of each block from a clean folder of its own under build/block and then times the routed block at tt and ss with block/timing.tcl. Both read the kit's sky130hd technology LEF, RC values and OpenRCX rules under $FLOW_HOME and the kit's KLayout layer map and technology under $PDK_ROOT. platform/trz16 adds our site, cells, Liberty and GDS, and block/trz_slice4.mk adds the trz LEF, Liberty and GDS to the kit's sky130hd platform.

| item | slice4 (block/slice4.mk) | trz_slice4 (block/trz_slice4.mk) |
|---|---|---|
| site and rows | trz16, 0.46 x 5.44 um | the kit's unithd, 0.46 x 2.72 um |
| tracks | li1 on the template's pin grid, met1 to met5 at the technology LEF's pitches | the kit's |
| power | met1 followpins on the 0.48 um rails, met4 straps 1.6 um wide every 30 sites, met5 straps 1.6 um wide every 2 rows (platform/trz16/pdn.tcl) | the same grid |
| taps | trz16_tap_1 from `tapcell -distance 14`, and at both ends of every row | sky130_fd_sc_hd__tapvpwrvgnd_1 from `tapcell -distance 14` |
| fill | trz16_fill_1 | the kit's fill_1 to fill_8 |
| netlist | block/slice4.v, every instance and signal net dont_touch | block/trz_slice4.v, the same |
| optimisation | the repair steps run with trz16_buf_8 as the buffer and trz16_tie_1 as the tie cell, on a netlist that is all dont_touch, with pin swap, port buffers, buffer removal and cloning off | the same with the kit's cells |
| constraints | a virtual clock of 2.0 ns, inputs at 0.122 ns slew, 16 fF on each output | the same clock and slew, 8 fF on each output |

Each output load is the tt input load of a column's X1: inv_4 A, oa22 A1 and ao221 A1 in slice4, and inv_2 A, oa22_1 A1 and ao221_1 A1 in trz_slice4. The floorplan, resize and clock tree steps call repair_timing, repair_design and clock_tree_synthesis with no switch to skip them. All three refused a library with no buffer, so until trz16_buf_8 a script replaced them with a note in slice4 and the compressor macros. platform/trz16/config.mk now names buf_8, tie_1 and fill_1 as the flow's buffer, tie and filler cells, so no replacement remains: in both blocks and both macros the repair steps run and find nothing they may change, and clock tree synthesis takes trz16_buf_8 as its buffer and finds no clock net. global_connect skips dont_touch instances, so block/keep.tcl joins the supply pins before it freezes the instances. The kit's own power grid puts straps 27.2 um apart, which do not fit trz_slice4's core of 27 um (PDN-0185), so both blocks take platform/trz16/pdn.tcl, whose followpins are the same 0.48 um rails every 5.44 um.

## Figures

From `make block` in the clean-clone CI run at commit a4e91db, whose step times doc/ci_times.md records (69 s for slice4 and 91 s for trz_slice4, each from floorplan to the final GDS and its timing). The timing is block/timing.tcl on the final database with the parasitics that OpenRCX extracted, in build/block/DESIGN.timing.rpt.

| figure | slice4 | trz_slice4 |
|---|---|---|
| die | 45.33 x 45.33 um | 35.24 x 35.24 um |
| core | 1336.3 um2 | 922.1 um2 |
| logic | 36 instances, 683.2 um2 | 36 instances, 390.4 um2 |
| utilisation | 51.1 % | 42.3 % |
| taps and fill | 261 instances, 653.1 um2 | 105 of the kit's taps and fills, 531.8 um2 |
| wire length | 765 um (met1 247, met2 356, met3 162) | 602 um (met1 175, met2 389, met3 38) |
| worst path at tt | c0_x2 to c0_sum, 0.856 ns | c3_x4 to c3_sum, 0.895 ns |
| worst path at ss | c0_x4 to c0_sum, 1.368 ns | c3_x4 to c3_sum, 1.522 ns |

slice4's taps and fill are 20 trz16_tap_1 and 241 trz16_fill_1 in the DEF of the same run. Its worst path now runs through the drive-1 column c0: at ss 0.054 ns in the input inverter, 0.508 ns to X_N of oa22_1, 0.636 ns through C1 of ao221_1 and 0.169 ns in buf_8. trz_slice4's worst path takes the same cells at drive 1 on hd rows with the kit's inv_2 and buf_2, 0.512 ns, 0.676 ns and 0.254 ns in the oa22, ao221 and output buffer, so the drive-1 column of slice4 is 10 % faster at ss, over half of it in buf_8 against buf_2. The drive-2 column c1 of the CI run at 40ac8b5, before the output buffers, took 0.940 ns at ss. With the cells before the dense planner (CI run at commit 349e502) slice4's die was 46.30 um square with 715.7 um2 of logic, and its worst paths took 0.767 ns at tt and 1.262 ns at ss. signoff's routed check passes both blocks in DRC (Magic and KLayout) and LVS, and `make check-block` passes both. tests/test_built.py reads each cell's delay on slice4's worst path at both corners from the committed Liberty at the report's input slew and load, and works the die, core, logic and tap areas by hand from the LEF sizes and the flow's floorplan rule.

## Pin access

The first run, made while building commit e6f2a55 on its cells as they stood before this fix, stopped in pin access with DRT-0073 on ten input pins (ao221 A1, A1_N, B1, B1_N, B2, C1, C1_N, oa22 A1_N, B1_N, xnor2 A). An mcon wholly on such a pin's li1, with a metal1 pad of 0.03 and 0.06 um enclosure and 0.083 um2 area, could not keep 0.14 um from the cell's own metal1. The LEF puts the cell's internal metal1 under OBS, so the router cannot tell a pin's own net from another, and every metal1 shape counts.

The cell router now reserves a landing at every pin centre: a 0.29 um square metal1 pad and 0.14 um around it, which no metal1 of any net may enter, and 0.19 um from the cut for other mcons. `make check-pins` reports any pin of a built cell that has no place for such an mcon, and the GDS of the first run is kept as a test case in tests/cases/unreachable_pins.

The first run with the dense cells, made while building commit 6eda56d, stopped in pin access again, on B1_N of ao221, whose square landing kept 0.17 um from a via of Q_N 0.46 um away on the same row. The router lands with the kit's L1M1_PR via, whose metal1 is 0.29 x 0.23 um, and grows that pad along its horizontal metal1 track to the least area of 0.083 um2, which makes it 0.37 um long and leaves 0.13 um. The cell router now keeps the grown pad clear as well, against every drawn metal1, and `make check-pins` asks for the grown pad.

The dense cells also shrank the die, so the met5 straps every 5 rows (27.2 um) no longer fitted in the core (PDN-0185); the straps now fall every 2 rows and the met4 straps every 30 sites.

## Fill

The flow fills every gap with trz16_fill_1, one site of rails, wells and implant bands, so the nwell and the implants run on across each row. Each cell's nwell reaches 0.19 um past its sides, so an empty gap under 1.65 um would leave less than the 1.27 um that nwell.2a asks. The placed slice4 of commit e6f2a55, before the dense cells, streamed out and checked with the kit's KLayout deck (FEOL, BEOL and off-grid), gave six nwell.2a errors without fill and none with 328 taps as fill, and until trz16_fill_1 the tap filled the rows (256 taps in the CI run at 40ac8b5). trz16_tap_1 now stands only where `tapcell -distance 14` puts it, at both ends of every row and at the template's tap pitch of 14 um. The filler abuts every row cell in every flip in signoff's abutment check.
