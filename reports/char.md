# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit faf1d31 on 2026-12-21, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. Schematic sizing runs and a design review ran ngspice on the same machine at the time, at most four processes, which were not kept off those two cores, so the times below lie above those of a quiet machine. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it, and stage times are the wall-clock time between the lines that make printed as it started each stage, each line stamped as it reached the log.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 2.3 | 2.2 |
| ulm_nor2_x1 | 7.3 | 6.9 |
| ulm_inv_x4 | 3.3 | 3.2 |
| ulm_clkbuf_x8 | 16.2 | 16.0 |
| ulm_tie | 0.4 | 0.4 |
| ulm_tspc_dff_x1 | 113.9 | 122.1 |
| ulm_orp8_x1 | 79.2 | 79.7 |
| ulm_andp4_x1 | 67.5 | 68.8 |
| ulm_latbit_x1 | 131.0 | 131.2 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| energy bench, our 9 cells and their kit cells | 164.0 | 171.0 |
| droop of the dynamic nodes at 125 C | 40.2 | 43.9 |
| corner, wall clock | 630 | 650 |

The flip-flop and the latch bit miss the target of 100 s a corner on one core in this run. In the clean-clone run of cba5cfc, on a machine with nothing else running, the flip-flop took 96.5 s and 93.7 s, and every logic cell here took 6% to 30% longer than there with no char setting changed, so most of the excess is the shared machine. The latch bit costs about as much as the flip-flop, because it has a constraint table of setup and hold to the closing edge of WE, a pulse width and the enable and disable tables of its three-state output. The energy bench took twice its former time, of which the latch bit and the kit pair beside it are one share and the slower ngspice loads of a long session another, which were not told apart.

## Stages

| Stage | Measured on 2 cores (s) | Budget on 2 cores, memory included |
| --- | ---: | --- |
| install (Debian packages, venv, pip) | 45 | 2 min |
| synth --all, both solvers | 222 | 4 min with the stress cases |
| stress layouts, both solvers | 267 | (in the 4 min above) |
| signoff extract, both configurations and the kit cells | 15 | 16 min with char, memory cells included |
| char, two corners at once | 650 | (in the 16 min above) |
| block f10 (cover, OpenROAD, stream, Icarus) | 45 | 3 min with the array block |
| make power (f10 in ngspice and OpenSTA) | 164 | none in the plan |
| make entries (every internal_power entry again, two corners at once) | 205 | none in the plan |
| pytest | 30 | 2 min |
| signoff run of signoff/ulm.toml, whole | 457 | 12 min with the two below |
| its z3 variant (drc, lvs, abutment) | 53 | (in the 12 min above) |
| corner rows (signoff/ulm_corners.toml, spec) | 117 | (in the 12 min above) |
| signoff run of signoff/ulm_mem.toml, whole, and its z3 variant | 86 | 12 min |
| sign-off of the stress cases, both solvers | 111 | 3 min |
| block cases maj5 and key7 (block command and signoff routed) | 81 | none in the plan |
| whole .ci/run | 2548 (42.5 min) | 54 min, and 60 min at most |

The pytest stage solves and simulates nothing. The layouts of both solvers come from `make library` and `make stress-layouts`, the energy and droop figures from `make char`, and the power figures of block f10 from `make power`, and each test fails when that file is missing or wrong. The latch bit and the stress cases t_latbit and t_cambit are new in synthesis since the run of cba5cfc. The first two are each placed four times (three cuts), and their z3 routing with the deletion checks takes about 70 s of CPU each (reports/synth.md), so synthesis grew from 136 s to 489 s, more than the new cells alone explain on a quiet machine. Liberty at ff, sf and fs is made only by `make corners`, which CI never runs, and CI runs only the ff spec rows of signoff/ulm_corners.toml.

## Against the budgets

The plan budgets 54 minutes on 2 cores with the memory configuration included, and the specification allows 60. This run took 42.5 minutes with the latch bit and the memory configuration, so 17.5 minutes of the 60 are left for the arrays, the sense and the ROM and CAM cells. Stage by stage against the plan's budget table:

| Stage | Budget on 2 cores | Measured | Left |
| --- | --- | --- | --- |
| install | 2 min | 0.8 min | no change expected |
| synthesis, both solvers and the stress cases | 4 min | 8.2 min | over by 4.2 min |
| extraction and char | 16 min | 11.1 min | 4.9 min, where two more sequential cells at the latch bit's 131 s a corner take about 4.5 min |
| block f10, the block cases and the array block | 3 min | 2.1 min | 0.9 min |
| make power and make entries | none | 6.2 min | stages the plan lacks |
| pytest | 2 min | 0.5 min | 1.5 min |
| sign-off of signoff/ulm.toml, its z3 variant and the corner rows | 12 min | 10.5 min | 1.5 min |
| sign-off of signoff/ulm_mem.toml and its z3 variant | 12 min | 1.4 min | 10.6 min |
| sign-off of the stress cases | 3 min | 1.9 min | 1.1 min |
| whole .ci/run | 54 min | 42.5 min | 17.5 min to the limit of 60 min |

Synthesis is over its budget in this run. It is the one stage in which the cut-and-place loop and z3 routing of the latch cells add CPU time that a later cell with cuts will add again.

Other work on the machine moves these figures. A clean-clone run of d906605, which adds only the latch bit's sizing note, its schematic benches and review rows to faf1d31, passed .ci/run held to two cores with HOME empty in 2245 s (37.4 min) later on 2026-12-21, while the sizing runs ended partway through it. The run of cba5cfc on a quiet machine took 1686 s before the latch bit, the run of 711bb0d took 1621 s without the entries check, the run of 372d3ed took 1469 s with 468 s for the sign-off of signoff/ulm.toml, and a run of commit 5a2efd5, while char runs and sign-off runs of the working tree went on on the other six cores, took 1860 s, of which that sign-off took 641 s.
