# ulpmemtest

ulpmemtest is a cell library for IHP SG13G2 in the TSPC precharge logic style of the pipeline-structured gate array paper (A Gate Array Architecture For Pipeline Structures), re-sized for 1.2 V sg13_lv devices and least energy, together with the shuttle test structures that measure it. Every cell starts from a hand-written CDL netlist. Our own layout synthesis places the transistors with z3, assigns the tracks with CP-SAT or z3, and draws the cell through klayout.db. The library is signed off by `signoff`.

## Commands

Both commands do the whole set-up on a fresh machine (a Python virtual environment in .venv with the packages of pyproject.toml).

| Command | What it does |
| --- | --- |
| `make library` | builds every cell with both solvers into build/ (GDS and LEF) |
| `make check` | builds and characterises the library, routes block f10 and measures its energy, runs the tests on what was built, runs the sign-off of the logic and the memory configurations, the stress cases and the block cases, then prints signoff/pending |
| `make corners` | Liberty, energy and droop at ff_1p32V_m40C, sf_1p20V_25C and fs_1p20V_25C into build/corners (not part of `make check`) |

.ci/run installs the Debian packages first and then runs `make check`. After a change to a layout, `make lef` copies the rebuilt abstracts into lef/ for commit, and after a change to a cell, `make views` copies the rebuilt Liberty files and Verilog models into lib/ and verilog/.

## Tools

| Tool | Use |
| --- | --- |
| `signoff` | sign-off of the library (installed on the machine; `signoff help`) |
| KLayout, Magic, netgen, ngspice | called by `signoff` for DRC, LVS, extraction and simulation |
| libngspice (the ngspice shared library, /usr/local/lib) | loaded by `ulpmemtest char`, one session per corner |
| OpenROAD, OpenSTA, Icarus Verilog | routing, timing and simulation of block f10 (on PATH) |
| Python 3 with venv (Debian python3-venv), make, patch | the build, and the planted faults |
| klayout, z3-solver, ortools, numpy, jinja2, pytest | Python packages, all served by PyPI under these names |

Only a last line of SIGNOFF PASS from `signoff run` means the library is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists every cell, structure, figure and fault of the specification that is not built yet.

## Template

| Item | Value |
| --- | --- |
| Site | ulm_site, 0.48 um by 5.04 um, 12 tracks of 0.42 um |
| Rails | VDD and VSS on Metal1, 0.60 um wide, centred on the cell edges |
| Taps | continuous ntap and ptap strips under the rails in every cell |
| NWell and PMOS pSD edge | y = 2.52 um |
| Device bands | NMOS Activ 0.62 to 2.21 um, PMOS Activ 2.83 to 4.56 um |
| Gate contacts | one row at y = 2.52 um |
| Pins | Metal1, each with a Via1 landing at x = 0.24 + 0.48 k on a track |

## Layout synthesis

`ulpmemtest synth CELL --solver cpsat` (or `--all`, or `--solver z3`) reads cdl/CELL.cdl and the recipe cells/CELL.py and writes build/gds/SOLVER/CELL.gds and the LEF (build/lef/CELL.lef for CP-SAT, build/lef/z3/CELL.lef for z3). Devices wider than a band are folded into the least count of equal fingers on the 5 nm grid, and gates longer than 0.36 um take whole extra slots. z3 gives each finger a start slot and an orientation so that neighbours share diffusion, and minimises in order the width, the P and N gates of one net that do not line up, the sum of net spans, and finally the slot order by name. The router gives each net a Metal1 trunk on one of tracks 2 to 10 and each terminal a stub on Metal1 or, where a trunk is in the way, on Metal2. It minimises Metal2 length, then Metal1 length, then the option order by net name, so the optimum is unique and both solvers return the same layout. A placement can leave the router no solution (a latch with a three-state read port does). When routing is proven infeasible, the nets are dropped one at a time in name order while the rest stay unroutable, and the placement of every finger that touches the nets that remain is cut at that width. Placement is then solved again from the start under all cuts, to a proven optimum. Each step of this is a proof, so both solvers make the same cuts and reach the same layout. After 32 cuts the cell fails as a reached limit, and a cell whose every placement is cut fails as infeasible. doc/synthesis.md gives the models.

Every solve is single-threaded, seeded and bounded by a count (z3 resource limit, CP-SAT conflicts and deterministic time). An unknown result, a reached limit or infeasibility fails the cell with its name and leaves no GDS or LEF behind. `--all` goes on with the other cells, marks the failures in --stats and exits non-zero if any cell failed.

## Characterisation

`make char` runs `signoff extract` and then `ulpmemtest char --corner tt --corner ss`, which measures every cell of cells/char.toml on its extracted netlist in one ngspice session per corner, both corners at once, and prints each cell as it finishes. It writes build/lib/ulm_tt_1p20V_25C.lib and build/lib/ulm_ss_1p08V_125C.lib for the logic cells, build/lib/ulm_mem_tt_1p20V_25C.lib and build/lib/ulm_mem_ss_1p08V_125C.lib for the memory cells, and the Verilog models with their specify blocks in build/verilog. A failed simulation or measurement fails the corner with the cell named, and no file of that corner is written. A full run also writes the energy per cycle of every cell beside its kit cell at 1.2 V and 10 MHz (build/reports/energy_tt_1p20V_25C.md and energy_ss_1p20V_125C.md) and the lowest clock rate from dynamic-node droop at 125 C (build/reports/droop.md), which `make views` copies to reports/. `make corners` runs the same command at ff, sf and fs into build/corners. CI never makes Liberty at those corners, and runs only their spec rows (signoff/ulm_corners.toml). `--cell NAME` measures some cells only and writes their Liberty into build/char/partial, never over the library, and leaves energy and droop out. doc/characterisation.md gives the measurements.

`make entries` then simulates every internal_power entry of both Liberty files again in plain ngspice decks (`benches/power/entries.py tt ss`, one process per corner) and writes build/char/entries_tt.json and entries_ss.json, and tests/test_power_entries.py holds the committed Liberty files to those figures.

## Blocks

`ulpmemtest block NAME` builds the block defined in blocks/NAME.toml (its inputs, its output and the minterms of its function), and `ulpmemtest block PATH.toml` builds one defined elsewhere, named after the file. It covers the off-set of the function exactly with CP-SAT (one worker, fixed seed, a count limit) and writes the structural netlist build/block/NAME/NAME.v. It then checks the launch-edge rule of the timing convention on that netlist, has OpenROAD place and route it by flow/block.tcl on one thread, streams the DEF with our cell GDS into build/block/NAME/final.gds with KLayout (flow/stream.py), and runs every input vector through the routed netlist in Icarus. Any step that fails stops the command with the step named, and a function whose cover needs longer cubes than ulm_andp4_x1 takes or more than the two ulm_orp8_x1 of the OR stage hold is refused with the count.

`make block` builds f10, the function of the specification, after characterisation. signoff/ulm.toml signs it off as its routed block, and its f10_period bench (`benches/block/period.py f10`) compares the OpenSTA period of the block with ngspice on one extracted path. `make power` then runs `benches/block/power.py f10 tt`, which compares OpenSTA's report_power of the block at 10 MHz with ngspice on the extracted cells, and tests/test_f10_power.py holds the two within 25%. reports/f10.md gives the figures.

`make cases` runs the two definitions of tests/cases/block through the whole command, maj5 (majority of five inputs) and key7 (a single minterm of seven inputs), and signs off each routed result with `signoff run signoff/ulm_blocks.toml -D block=NAME --only routed`. They are test cases, not library blocks.

## Files

| Path | Content |
| --- | --- |
| cdl/ | hand-written schematics, with sizing notes |
| cells/ | recipes (pins, tracks, fixed width of tap and fill cells) |
| src/ulpmemtest/ | the command line, with one sub-package for each command: synth (layout synthesis), char (characterisation, energy and droop) and block (cover, netlist, launch-edge rule, OpenROAD, stream and Icarus) |
| lef/ | committed LEF, held equal to the rebuilt one |
| lib/ | Liberty at tt_1p20V_25C and ss_1p08V_125C from `ulpmemtest char`, the logic cells in ulm_CORNER.lib and the memory cells in ulm_mem_CORNER.lib, held equal to the rebuilt files within 1% |
| verilog/ | Verilog models, each cell with arcs carrying a specify block generated from the typical Liberty file |
| signoff/ | sign-off configurations (ulm.toml for the logic cells, ulm_mem.toml for the memory cells, ulm_corners.toml for the fast-corner bench rows, ulm_stress.toml for the stress cases, ulm_blocks.toml for the block cases, ulm_design.toml for the design benches, which `signoff sim` runs and no CI run judges), locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ (tests/cases/stress holds the synthesis stress netlists, signed off by signoff/ulm_stress.toml, and tests/cases/block the block cases). Some tests judge what the build wrote (both solvers' layouts, the energy and droop figures of char, the second simulation of the internal_power entries), so they run after `make char`, `make entries` and `make stress-layouts` |
| blocks/, flow/ | block definitions, and the OpenROAD and KLayout scripts of the block command |
| benches/ | SPICE decks: sizing (schematic), dynamic (the dynamic cells, schematic and extracted, their constraints and late inputs), flop (the flip-flop and its clock slew limit, with chains.py, which writes the chain sweep decks), clock (ulm_clkbuf_x8 on the f10 clock net), tie (ulm_tie after a supply ramp), block (the clock period and the energy per cycle of a routed block), power (every internal_power entry simulated again), review. No deck names its corner: the design decks are benches of signoff/ulm_design.toml, and `signoff sim` supplies models, temperature, supply and cells (reports/benches.md) |
| cells/char.toml | what char measures on each cell: function, clock and grids |
| doc/design_review.rst | findings of the plan's review |
| doc/synthesis.md, doc/circuits.md, doc/characterisation.md | layout synthesis, the dynamic cells as built, and how char measures each figure |
| scripts/ | report writers and the writer of the planted internal_power fault |
| reports/ | synthesis figures, the dynamic-block benches, energy beside the kit, droop, block f10 and CI times |
