# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit 711bb0d on 2026-12-20, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. No other simulation or build ran on the machine during that run. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it, and stage times are the wall-clock time between the lines that make printed as it started each stage, each line stamped as it reached the log.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 1.9 | 2.0 |
| ulm_nor2_x1 | 6.7 | 7.8 |
| ulm_inv_x4 | 3.2 | 3.5 |
| ulm_clkbuf_x8 | 14.3 | 15.1 |
| ulm_tie | 0.3 | 0.4 |
| ulm_tspc_dff_x1 | 111.2 | 107.3 |
| ulm_orp8_x1 | 78.7 | 87.1 |
| ulm_andp4_x1 | 58.0 | 55.3 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| energy bench, our 8 cells and their kit cells | 82.1 | 85.6 |
| droop of the dynamic nodes at 125 C | 33.4 | 34.1 |
| corner, wall clock | 402 | 402 |

The flip-flop took 111.2 s and 107.3 s, over the target of 100 s a corner on one core that it met in the run of 372d3ed (95.0 s and 89.2 s). No cell and no char setting changed between the two runs, and every cell, the energy bench and the droop runs took 5% to 35% longer here, so we take the difference as the machine's and not the characteriser's. Their constraint points start from the neighbouring grid point's edge and stop at 1 ps or 2% of the edge, and a dynamic block's constraint ends at its first run where zero passes, because the table is floored there. At tt the 36 constraint points of ulm_tspc_dff_x1 took 274 runs against 381 before, and ulm_orp8_x1 and ulm_andp4_x1 took about 90 runs for their 27 points against about 300. The leakage of the states that the operating point loses now pins the held nodes and settles a second figure, which is included in the register times above.

## Stages

| Stage | Measured on 2 cores (s) | Budget on 2 cores, memory included |
| --- | ---: | --- |
| install (Debian packages, venv, pip) | 47 | 2 min |
| synth --all, both solvers | 79 | 4 min with the stress cases |
| stress layouts, both solvers | 96 | (in the 4 min above) |
| signoff extract, our cells and the kit cells | 10 | 16 min with char, memory cells included |
| char, two corners at once | 402 | (in the 16 min above) |
| block f10 (cover, OpenROAD, stream, Icarus) | 37 | 3 min with the array block |
| make power (f10 in ngspice and OpenSTA) | 165 | none in the plan |
| pytest | 33 | 2 min |
| signoff run of signoff/ulm.toml, whole | 473 | 12 min with the two below |
| its z3 variant (drc, lvs, abutment) | 41 | (in the 12 min above) |
| corner rows (signoff/ulm_corners.toml, spec) | 100 | (in the 12 min above) |
| sign-off of the stress cases, both solvers | 71 | 3 min |
| block cases maj5 and key7 (block command and signoff routed) | 67 | none in the plan |
| signoff run of signoff/ulm_mem.toml | not built | 12 min |
| whole .ci/run | 1621 (27.0 min) | 54 min, and 60 min at most |

The pytest stage no longer solves or simulates anything. The layouts of both solvers come from `make library` and `make stress-layouts`, the energy and droop figures from `make char`, and the power figures of block f10 from `make power`, and each test fails when that file is missing or wrong. `make power` costs 2.8 minutes of one core, and the block cases added in this run cost 1.1 minutes. Liberty at ff, sf and fs is made only by `make corners`, which CI never runs, and CI runs only the ff spec rows of signoff/ulm_corners.toml.

## Against the budgets

The plan budgets 54 minutes on 2 cores with the memory configuration included. The stages of the logic configuration and the block cases measured here take 27.0 minutes, so about 33 minutes of the 60 are left for the memory configuration. Review row M5 estimates about 20 minutes for it at the old cost of a register, about 200 s a corner, and a register now costs about half of that. Stage by stage against the plan's budget table:

| Stage | Budget on 2 cores | Measured | Left for the memory configuration |
| --- | --- | --- | --- |
| install | 2 min | 0.8 min | no change expected |
| synthesis, both solvers and the stress cases | 4 min | 2.9 min | 1.1 min |
| extraction and char | 16 min | 6.9 min | 9.1 min, where three more registers at today's 110 s a corner take about 5.5 min |
| block f10, the block cases and the array block | 3 min | 1.7 min | 1.3 min |
| make power | none | 2.8 min | a stage the plan lacks |
| pytest | 2 min | 0.6 min | 1.4 min |
| sign-off of signoff/ulm.toml, its z3 variant and the corner rows | 12 min | 10.2 min | 1.8 min |
| sign-off of signoff/ulm_mem.toml | 12 min | none | 12 min |
| sign-off of the stress cases | 3 min | 1.2 min | 1.8 min |
| whole .ci/run | 54 min | 27.0 min | 33 min to the limit of 60 min |

Other work on the machine moves these figures. The run of 372d3ed took 1469 s with 468 s for the sign-off of signoff/ulm.toml, and a run of commit 5a2efd5, while char runs and sign-off runs of the working tree went on on the other six cores, took 1860 s, of which that sign-off took 641 s.
