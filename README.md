# trenza

trenza is a Python 3.11 tool and two SKY130 cell libraries. It retargets our dual-rail DCVSL compressor cells, which come from the optimized Momeni approximate 4-2 compressor, from 2.72 um rows to t16, a 16-track, 5.44 um high-drive template. The retargeter reads a Magic layout, recovers devices, chains and differential pairs, refolds the devices, snaps pins to the new track grid, re-places taps and keeps the two halves of each cell mirrored.

The same drawing engine draws the t16 cells that have no source layout. It takes a cell's CDL, which is written directly, and a short placement plan, and writes Magic .mag text. The layout of record is the GDS that Magic writes from that .mag, with the template's full-width implant bands added. This keeps NSDM and PSDM continuous across every abutment.

## Cells

| cell | library | function | size (um) | state |
|---|---|---|---|---|
| trz16_inv_4 | trz16 | Y = !A | 1.84 x 5.44 | drawn by trenza, passes drc, abutment, lvs, pex, lef, original and logic |
| trz16_tap_1 | trz16 | substrate and well ties | 0.46 x 5.44 | drawn by trenza, passes drc, abutment, lvs, pex and lef |
| trz_dcvs_oa22_1 | trz | X = (A1 \| A2) & (B1 \| B2), X_N = !X | 8.28 x 2.72 | drawn in Magic Tcl, passes drc, abutment with the kit's cells, lvs, pex, lef, original, logic and the margin rows |
| trz_dcvs_xnor2_1 | trz | Y = !(A ^ B), Y_N = !Y | 7.36 x 2.72 | as trz_dcvs_oa22_1 |

The retargeted DCVSL cells, the drive-2 sources, the compressor macros and the routed slice come later. signoff/pending lists every part that is not built yet.

The source cells are DCVSL stages. Two complementary nfet trees pull Q_N low when the function is true and Q low when it is false, a cross-coupled pair of 0.42 um pfet_01v8 loads restores the high side, and two inverters (nfet 0.65 um, pfet 1.0 um) drive X = !Q_N and X_N = !Q. Every tree finger is 0.65 um. The sources are drawn by src/hd/*.tcl with the procedures of src/hd/trz.tcl, and each .mag beside its script is written by it. The schematics are cells/dcvs_*.cdl, with the wrappers trz_* and trz16_* around one device-level subcircuit, so that the source and every retargeted form of a drive match one schematic.

## Margin of the source cells

The margin bench (trenza/checks/margin.py) finds the weakest pull-down path of each DCVSL cell, measures its static contention against the fully-on load pfet, and flips the loaded latch from the opposite state. These figures come from `signoff run signoff/trz.toml` on 2026-12-19, on the extracted netlists.

| cell | corner | weakest path | contention (%) | skew contention, fs (%) | flip (ns) | rail gap (%) |
|---|---|---|---|---|---|---|
| trz_dcvs_oa22_1 | tt | B1_N B2_N | 12.95 | 18.79 | 0.148 | 0.007 |
| trz_dcvs_oa22_1 | ss | B1_N B2_N | 15.63 | 26.24 | 0.254 | 0.015 |
| trz_dcvs_xnor2_1 | tt | A B | 12.95 | 18.79 | 0.160 | 0.007 |
| trz_dcvs_xnor2_1 | ss | A B | 15.63 | 26.24 | 0.275 | 0.015 |

The specification's limits are 35 % for both contention rows, 1.0 ns for the flip and 10 % for the rail gap. In the kit's combined library the fs section has the slow nfet, so fs is the worse skew. Every single path of both cells is two 0.65 um nfets in series, so the contention levels tie.

## The t16 template

templates/t16.toml is the rule table that drawing reads. `Template.load("t16")` refuses a missing or unknown key, a value off the 5 nm grid and a value that the kit's rules forbid.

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

Gates sit on the x tracks and diffusion contacts on the site boundaries, so an input pin can sit right on its gate contact. An output strap jogs one half site to reach a track.

## Use

On a fresh machine, from the top of the repository:

```
make          # draws the cells, writes their GDS of record and the LEF under build/
make test     # unit tests, the build, then signoff run on signoff/trz16.toml and signoff/trz.toml
make views    # copies the rebuilt LEF over the committed one in lef/
```

.ci/run does the same on a clean clone: it installs make from Debian, checks that the tools below are on PATH, builds a virtual environment under build/venv with the package, z3-solver, klayout and pytest, and runs `make test`. doc/ci_times.md holds the step times of the last measured CI run.

The command line:

```
trenza draw trz16_inv_4 --template templates/t16.toml -o out/t16
trenza gds out/t16/trz16_inv_4.mag --template templates/t16.toml -o build/gds/trz16_inv_4.gds
trenza views out/t16 --lef
```

`trenza retarget`, `trenza check` and the Liberty and Verilog views are not built yet.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the routed block and our own benches. signoff/trz16.toml and signoff/trz.toml configure it for the two libraries, and each includes its locked specification (signoff/trz16.limits.toml, signoff/trz.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. While signoff/pending holds a row, the best verdict is SIGNOFF OPEN and no release is cut.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of every view |
| Magic 8.3 with the sky130A tech | GDS writing from .mag, and inside signoff for DRC and extraction |
| netgen | LVS, inside signoff |
| KLayout (the klayout Python package) | adding the implant bands to the GDS |
| ngspice 45 | simulation, inside signoff and in the margin bench |
| Icarus Verilog | the unit test of the Verilog models |
| OpenROAD and OpenSTA | the routed slice, to come |
| z3-solver | the equation proof, to come |

Every package that the brief names is served here, so nothing stands in for one.

## Layout

| folder | holds |
|---|---|
| trenza/ | the package: template, geometry, drawing engine, .mag reader and writer, GDS finishing, views |
| templates/ | template rule tables (t16, and hd for the source rows) |
| cells/ | CDL schematics, written directly |
| src/hd/ | Magic Tcl sources of the trz cells and the .mag each writes |
| plans/ | placement plans of the drawn cells |
| lef/, verilog/ | committed views |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests; our own inputs in tests/cases/, inputs from elsewhere in tests/fixtures/ |
| doc/ | design review table and CI times |
