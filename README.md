# glidetrack

glidetrack is a standard-cell library for power gating in SKY130, and the Python tool that draws it. The library is built around a tri-modal header switch, whose active, sleep and drowsy modes let a gated block keep its state on a lowered rail. Every cell exists in two templates. Library `gt9` is the source template, 2.72 um high, and abuts the kit's sky130_fd_sc_hd cells. Library `gt12` is the target template, with 12 tracks and 4.08 um high. Cell names follow the kit's pattern, so the 12-track inverter is `sky130_gt_sc_gt12__inv_1`.

The tool draws each cell in gt9 from its plan and writes GDS, Magic and LEF views. A one-row gated cell takes its transistors from its gt9 schematic, and its plan keeps only the pins and the labelled inner nets (`doc/generator.rst`). The gt12 cells have no plans. Each is read back from its gt9 layout and drawn again in gt12 by `glidetrack retarget`. The design of the library and of the tool is given in the document titled "glidetrack architecture", which is kept in the folder `shared` beside the repository (`../shared` from its root). The project's record of the design review is `doc/design_review.rst`.

## Cells

The following cells are built in both libraries.

| cell | function | ports |
| --- | --- | --- |
| inv_1 | inverter in the gated domain, with its n-well on VPB | A, VGND, VNB, VPB, VPWR, Y |
| dff_1 | positive-edge D flip-flop without reset in the gated domain, a master and a slave of clocked inverters | CLK, D, VGND, VNB, VPB, VPWR, Q |
| tap_1 | well tap of gated rows, tying the n-well to VPWR and the p-well to VGND | VGND, VPWR |
| trimode_hdr_1 | tri-modal header for one unit block, two rows high, always on | DROWSY, SLEEP, VDD, VGND, VPWR |
| trimode_hdr_4 | tri-modal header for four unit blocks, two rows high, always on | DROWSY, SLEEP, VDD, VGND, VPWR |

The headers are described in `doc/datasheet.rst`. A gated row's n-well ends at each header, so tap_1 is placed against both sides of every header. The other cells of the plan, the routed block and the characterisation are not built yet. Each is listed with its reason in `signoff/pending`.

## Set-up

The project is built and checked with two commands from the root of the repository.

```
make
make check
```

`make` creates a virtual environment in `build/venv` with Python 3.11, installs the package into it, draws every cell in gt9, retargets each to gt12, writes the LEF of each library and the width report. The Makefile names the plan, the schematic and the template of each layout as its prerequisites, so `make` stops and names the file when one of them is missing, rather than keeping the old layout as up to date. `make check` builds what is missing, runs the unit tests and then runs `signoff run` on each library's configuration. Then it runs `tests/cases/header_between_taps/check`, which places each header between two tap_1 stacks and runs signoff's drc on the array, and stands in for the part of the abutment check that the pending list names. It then runs `tests/cases/router_signoff/check`, which judges every drawn case under `tests/cases` in signoff's drc, lvs and abutment in both libraries, and `tests/cases/kit_cells/check`, which judges the kit's nineteen hd cells retargeted to gt12 in drc and lvs. Each fails on any miss that its list `misses.toml` does not name, and on a listed miss that passes. Last, for each library, it extracts dff_1, trimode_hdr_1 and inv_1 with `signoff extract` and runs `benches/upset` on them. The tests and the runs go on after a failure, and the target fails if any of them failed. `make check` exits 0 when both runs end in `SIGNOFF OPEN`, and the library is then not signed off (see Sign-off below).

| target | what it does |
| --- | --- |
| `make` | installs the package and draws every cell and view |
| `make venv` | installs the package and its test tools only |
| `make one-row` | draws inv_1, dff_1 and tap_1 in both libraries, as the poly2_dropped fault asks |
| `make headers` | draws the two headers in both libraries, as a fault in a header's plan asks |
| `make gt9-headers` | draws the two headers in gt9 only |
| `make retarget-headers` | retargets the gt9 headers to gt12 as they stand, without drawing them anew |
| `make views` | copies the LEF just built over the committed LEF |
| `make report` | copies the width report just built over `doc/width_report.rst` |
| `make test` | runs the unit tests |
| `make check` | runs the unit tests, both sign-off runs and the checks of the test cases |
| `make clean` | removes `build/` |

The cell list is the variable `CELLS` in the Makefile, which joins the one-row cells of `ONE_ROW` and the two-row cells of `HEADERS`. A new cell is added to one of them and to both configurations under `signoff/`.

## Running the tool

`make` installs the command as `build/venv/bin/glidetrack`. It reads `rules/`, `templates/` and `cells/` and writes under `build/`, all relative to the current folder, so it is run from the root of the repository.

```
build/venv/bin/glidetrack build inv_1 --template gt9
build/venv/bin/glidetrack retarget build/gds/gt9/sky130_gt_sc_gt9__inv_1.gds --to gt12
build/venv/bin/glidetrack lef --template gt9 inv_1 tap_1
```

| command | reads | writes |
| --- | --- | --- |
| `build CELL --template LIB` | `cells/CELL/plan.toml`, `templates/LIB.toml`, `rules/sky130.toml` | `build/gds/LIB/sky130_gt_sc_LIB__CELL.gds` and `build/mag/LIB/sky130_gt_sc_LIB__CELL.mag` |
| `build CELL --template LIB --no-mag` | the same | the GDS only |
| `retarget GDS --to LIB` | the one top cell of the GDS, and `cells/CELL/SOURCE.spice` or the file given by `--schematic` for sleep roles only | the same cell in LIB, under `build/gds/LIB/` and `build/mag/LIB/` |
| `widths CELL ...` | each cell's gt9 GDS, and every case under `tests/cases` | the width report, to standard output or the file given by `--output` |
| `lef --template LIB CELL ...` | each cell's GDS under `build/gds/LIB/` and its schematic `cells/CELL/LIB.spice` | `build/lef/LIB.lef`, or the file given by `--output` |

`build` and `retarget` write the GDS and the .mag under temporary names beside their targets and moves both into place only when Magic has written the .mag, so a failed build leaves the old pair as it was. The GDS carries a fixed timestamp, so two builds of the same source give the same GDS byte for byte. Magic stamps the .mag with the time it writes it. A command that refuses its input, or cannot run Magic, prints one line naming the file and the cause and exits 1. Any other exception is a fault of the tool and ends in a Python traceback.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the sign-off command, which judges the library and builds nothing |
| python3.11 | the glidetrack package, which installs gdstk and klayout from PyPI |
| magic | extraction and design rule checks, run by `signoff` |
| netgen | layout against schematic, run by `signoff` |
| klayout | the kit's design rule deck, run by `signoff` |
| ngspice | simulation of cells and benches |
| iverilog | the unit tests of the Verilog models of the headers and of dff_1 |

The SKY130 kit is found through `$PDK_ROOT`. `.ci/run` checks that each of these tools exists, installs `make` and `iverilog` when they are missing, runs `make check` and prints `signoff/pending`.

## Sign-off

Sign-off compares the committed LEF and width report with the ones just built, so `make views` and `make report` are run and their results committed after a change that moves a cell, changes the LEF writer or changes a case under `tests/cases`.

Each library has one configuration, `signoff/gt9.toml` and `signoff/gt12.toml`. Each includes its limits file, `signoff/gt9.limits.toml` or `signoff/gt12.limits.toml`, which holds the part that the specification fixes, that is the kit, the corners, the benches and the rows of the specification table.

| corner | process | supply | temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Signoff runs the benches under `benches/LIB/` on the extracted netlists at both corners. `mode_map.sp`, `drowsy.sp` and `wakeup.sp` hold each header with its rated block and print the figures of the specification's rows. They are written by `benches/write_benches.py` from the drowsy targets in `benches/drowsy_targets.csv` and the mode levels in `benches/mode_levels.csv`, so a deck is written again with that script after either file changes. The targets come from the drowsy target study, which runs after `make` and `signoff extract` of inv_1 in both libraries (`make -C studies drowsy_target/tt drowsy_target/ss`).

`retention.sp`, written by the same script, holds two dff_1 on trimode_hdr_1 and its rated block. It writes 0 into one flop and 1 into the other, enters drowsy, holds for 10.75 ms, wakes and reads Q, all in one transient, and prints retention_vpwr_error and retained. The hold is 8.4 time constants of the rail at tt, the settling of VPWR to within 10 mV of its drowsy point and three time constants more, worked out by `studies/retention_hold/run` (Studies, retention entry). `benches/upset LIB` runs that deck at both corners on the extracted netlists of dff_1, trimode_hdr_1 and inv_1, with the planted upset of `tests/faults/retention_upset.patch` applied to a copy, and fails unless the run prints retained = 0. It stops with the name of the file when an extracted netlist is missing, is older than its layout or has other ports than its schematic, so it runs after `signoff run` or `signoff extract` of those cells.

Each configuration plants four faults, each a patch under `tests/faults/` whose build redraws only the layouts that it touches, and signoff checks that each one turns a passing item into a failing one.

| fault | build | caught by |
| --- | --- | --- |
| poly2_dropped | `make one-row` | drc, in dff_1, whose gates that share diffusion with no contact between them come one grid step apart |
| md1_contact | `make headers` | spec row drowsy_gs_offset |
| swapped_inputs | `make headers` | spec row mode_map_ok |
| vpwr_vdd_short | `make gt9-headers` in gt9, `make retarget-headers` in gt12 | lvs |

A run ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which gives the reason for each. A run that ends in `SIGNOFF OPEN` exits 0, and so does `make check`, but the library is not signed off. The list also holds, under the project's own keys starting with `glidetrack:`, every cell, bench and fault of the plan that is not built yet.

## Views

| view | path | made by |
| --- | --- | --- |
| schematic | `cells/CELL/gt9.spice`, `cells/CELL/gt12.spice` | written as SPICE from the circuit, one per library, with the kit's `*.PININFO` line |
| plan | `cells/CELL/plan.toml` | written for the source template; a one-row gated cell's plan lists no devices, which come from its gt9 schematic |
| layout | `build/gds/LIB/sky130_gt_sc_LIB__CELL.gds` and `.mag` under `build/mag/LIB/` | `glidetrack build CELL --template gt9`, and `glidetrack retarget` from the gt9 GDS for gt12, not committed |
| LEF | `lef/LIB.lef`, `lef/gt12_site.lef` | `glidetrack lef --template LIB CELL ...` writes `build/lef/LIB.lef` from the GDS and the schematic, and `make views` copies it to `lef/`, committed |
| Verilog | `verilog/LIB.v` | functional models, committed |

The Verilog models keep their supply ports inside `USE_POWER_PINS`, as the kit's models do. With the supply ports present, the output of a gated cell is unknown while VPWR is low.

The LEF is written from each cell's GDS, read back with klayout.db, and not from its plan, so a layout that has no plan is written the same way. It follows the kit's sky130_fd_sc_hd LEF. The pins come in the order of the schematic's `.subckt` line, and each takes its direction from the schematic's `*.PININFO` line, in which `I`, `O` and `B` stand for INPUT, OUTPUT and INOUT. The writer refuses a schematic without that line or one whose line names other ports than the `.subckt` line.

| LEF item | written from |
| --- | --- |
| DIRECTION of a signal pin | the `*.PININFO` line |
| DIRECTION of VPWR, VGND, VPB and VNB | always INOUT, as in the kit, although the kit's CDL marks them `I` |
| ANTENNAGATEAREA | the area of poly over diffusion on the pin's net, on any signal pin that has some |
| ANTENNADIFFAREA | the area of source and drain diffusion on the pin's net, on any signal pin that has some |
| PIN VPWR, PIN VGND | the met1 rail, with SHAPE ABUTMENT where the metal runs from edge to edge |
| PIN VDD | the met1 and met2 of VDD in an always-on cell, and its n-well island, which carries the VDD label |
| PIN VPB | the n-well that carries the VPB label |
| PIN VNB | the cell's area outside the n-well, as pwell |
| OBS | the li1 of the supply nets, as in the kit, and the li1, met1 and met2 of every net that is no port |
| CLASS | CORE WELLTAP for a cell with taps and no gate, CORE otherwise |

## Documents

| document | what it holds |
| --- | --- |
| `doc/datasheet.rst` | the tri-modal headers: pins, modes, ratings and drowsy targets |
| `doc/templates.rst` | the two row templates, each band and the rules behind it, the two-row always-on cells, and the width of inv_1 worked from the rule table |
| `doc/design_review.rst` | the project's table of the design review's findings, of the cell-model findings, of the first review's defects and of the second review's cases |
| `doc/generator.rst` | the gate generator of one-row cells, the device order search, the channel router, the floorplan of dff_1 and the router cases |
| `doc/retarget.rst` | the reader and the retargeter, what they recover and what they refuse |
| `doc/width_report.rst` | the source and target width of each cell and test case, written by `glidetrack widths` |
| `doc/studies.rst` | the studies of the second review's cases and the FO4 study of inv_1 |
| `doc/ci_report.rst` | the time and counts of a CI run on two cores |

## Repository

| path | holds |
| --- | --- |
| `glidetrack/` | the package |
| `rules/`, `templates/` | the rule table and the templates |
| `cells/CELL/` | schematics and plan of each cell |
| `lef/`, `verilog/` | committed views |
| `signoff/` | configurations, limits and the pending list |
| `benches/` | the ngspice benches of each library, which signoff runs on the extracted netlists |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the patches of planted faults in `tests/faults/` |
| `studies/` | ngspice studies, run by `make -C studies` |
| `doc/` | templates, design review, studies and reports |
| `.ci/` | the CI script `run` |

`make` and `signoff` write everything they make under `build/`, which is never committed. The routed block and the Liberty files have no folder yet, and `signoff/pending` lists them.
