# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit 7bafe0e on 2026-12-21, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. `make check` of the same tree ran on cores 2 to 7 from before the start until 11:41, 8 minutes before the end, so the times below may lie above those of a quiet machine. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it, and stage times are the wall-clock time between the lines that make printed as it started each stage, each line stamped as it reached the log.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 2.5 | 2.3 |
| ulm_nor2_x1 | 7.8 | 6.4 |
| ulm_inv_x4 | 3.5 | 2.5 |
| ulm_clkbuf_x8 | 12.8 | 10.5 |
| ulm_tie | 0.3 | 0.2 |
| ulm_tspc_dff_x1 | 143.5 | 140.4 |
| ulm_orp8_x1 | 83.4 | 87.3 |
| ulm_andp4_x1 | 67.3 | 62.3 |
| ulm_latbit_x1 | 116.9 | 119.2 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| energy bench, our 9 cells and their kit cells | 127.0 | 150.0 |
| droop of the dynamic nodes at 125 C | 32.8 | 39.1 |
| corner, wall clock | 602 | 624 |

The flip-flop and the latch bit miss the target of 100 s a corner on one core. The flip-flop's hold runs hold the clock 50 ns high and 50 ns low from the capturing edge, as the 10 MHz clock does (doc/characterisation.md), which took its time from 114 s and 122 s in the run of faf1d31 to 143.5 s and 140.4 s here. The latch bit costs about as much, because it has a constraint table of setup and hold to the closing edge of WE, a pulse width and the enable and disable tables of its three-state output.

## Stages

| Stage | Measured on 2 cores (s) | Budget on 2 cores, memory included |
| --- | ---: | --- |
| install (Debian packages, venv, pip) | 45 | 2 min |
| synth --all, both solvers | 173 | 4 min with the stress cases |
| stress layouts, both solvers | 217 | (in the 4 min above) |
| signoff extract, both configurations and the kit cells | 14 | 16 min with char, memory cells included |
| char, two corners at once | 625 | (in the 16 min above) |
| block f10 (cover, OpenROAD, stream, Icarus) | 45 | 3 min with the array block |
| make power (f10 in ngspice and OpenSTA) | 203 | none in the plan |
| make entries (every internal_power entry again, two corners at once) | 201 | none in the plan |
| pytest | 36 | 2 min |
| signoff run of signoff/ulm.toml, whole | 527 | 12 min with the two below |
| its z3 variant (drc, lvs, abutment) | 43 | (in the 12 min above) |
| corner rows (signoff/ulm_corners.toml, spec) | 111 | (in the 12 min above) |
| signoff run of signoff/ulm_mem.toml, whole, and its z3 variant | 76 | 12 min |
| sign-off of the stress cases, both solvers | 97 | 3 min |
| block cases maj5 and key7 (block command and signoff routed) | 68 | none in the plan |
| whole .ci/run | 2481 (41.4 min) | 54 min, and 60 min at most |

The pytest stage solves and simulates nothing. The layouts of both solvers come from `make library` and `make stress-layouts`, the energy and droop figures from `make char`, and the power figures of block f10 from `make power`, and each test fails when that file is missing or wrong. The latch bit and the stress cases t_latbit and t_cambit are placed in synthesis since the run of cba5cfc. The first two are each placed four times (three cuts), and their z3 routing with the deletion checks takes about 70 s of CPU each (reports/synth.md), so synthesis grew from 136 s then to 390 s here. The sign-off of signoff/ulm.toml took 527 s against 457 s in the run of faf1d31; its spec group now holds the bench dff_hold_fall, 18 ngspice runs of 202 ns each, and the spec group took 495 s of that stage, which runs its groups side by side. Liberty at ff, sf and fs is made only by `make corners`, which CI never runs, and CI runs only the ff spec rows of signoff/ulm_corners.toml.

## Against the budgets

The plan budgets 54 minutes on 2 cores with the memory configuration included, and the specification allows 60. This run took 41.4 minutes with the latch bit and the memory configuration, so 18.6 minutes of the 60 are left for the arrays, the sense and the ROM and CAM cells. Stage by stage against the plan's budget table:

| Stage | Budget on 2 cores | Measured | Left |
| --- | --- | --- | --- |
| install | 2 min | 0.8 min | no change expected |
| synthesis, both solvers and the stress cases | 4 min | 6.5 min | over by 2.5 min |
| extraction and char | 16 min | 10.7 min | 5.3 min, where two more sequential cells at the latch bit's 119 s a corner take about 4 min |
| block f10, the block cases and the array block | 3 min | 1.9 min | 1.1 min |
| make power and make entries | none | 6.7 min | stages the plan lacks |
| pytest | 2 min | 0.6 min | 1.4 min |
| sign-off of signoff/ulm.toml, its z3 variant and the corner rows | 12 min | 11.4 min | 0.6 min |
| sign-off of signoff/ulm_mem.toml and its z3 variant | 12 min | 1.3 min | 10.7 min |
| sign-off of the stress cases | 3 min | 1.6 min | 1.4 min |
| whole .ci/run | 54 min | 41.4 min | 18.6 min to the limit of 60 min |

Synthesis is over its budget in this run. It is the one stage in which the cut-and-place loop and z3 routing of the latch cells add CPU time that a later cell with cuts will add again.

Other work on the machine moves these figures. The run of faf1d31 took 2548 s (42.5 min) with schematic sizing runs on the same machine, synthesis 489 s and char 650 s. A clean-clone run of d906605, which adds only the latch bit's sizing note, its schematic benches and review rows to faf1d31, passed .ci/run held to two cores with HOME empty in 2245 s (37.4 min) later on 2026-12-21, while the sizing runs ended partway through it. The run of cba5cfc on a quiet machine took 1686 s before the latch bit, the run of 711bb0d took 1621 s without the entries check, the run of 372d3ed took 1469 s with 468 s for the sign-off of signoff/ulm.toml, and a run of commit 5a2efd5, while char runs and sign-off runs of the working tree went on on the other six cores, took 1860 s, of which that sign-off took 641 s.
