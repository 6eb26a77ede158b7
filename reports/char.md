# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit cba5cfc on 2026-12-20, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. No other simulation or build ran on the machine during that run. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it, and stage times are the wall-clock time between the lines that make printed as it started each stage, each line stamped as it reached the log.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 2.7 | 1.8 |
| ulm_nor2_x1 | 6.6 | 5.8 |
| ulm_inv_x4 | 2.6 | 2.8 |
| ulm_clkbuf_x8 | 13.4 | 12.4 |
| ulm_tie | 0.2 | 0.3 |
| ulm_tspc_dff_x1 | 96.5 | 93.7 |
| ulm_orp8_x1 | 71.8 | 67.3 |
| ulm_andp4_x1 | 54.3 | 51.0 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| energy bench, our 8 cells and their kit cells | 73.5 | 75.2 |
| droop of the dynamic nodes at 125 C | 27.0 | 27.4 |
| corner, wall clock | 351 | 340 |

The three registers stay within the target of 100 s a corner on one core, but with little room. In the clean-clone run of 711bb0d on the same day, with no cell and no char setting changed, the flip-flop took 111.2 s and 107.3 s and every cell 5% to 35% longer than here, so that margin depends on the machine. Their constraint points start from the neighbouring grid point's edge and stop at 1 ps or 2% of the edge, and a dynamic block's constraint ends at its first run where zero passes, because the table is floored there. At tt the 36 constraint points of ulm_tspc_dff_x1 took 274 runs against 381 before, and ulm_orp8_x1 and ulm_andp4_x1 took about 90 runs for their 27 points against about 300. The leakage of the states that the operating point loses now pins the held nodes and settles a second figure, which is included in the register times above. The energy bench now also finds the operating point of every held state for its leakage, about 12 s a corner on one core, included above.

## Stages

| Stage | Measured on 2 cores (s) | Budget on 2 cores, memory included |
| --- | ---: | --- |
| install (Debian packages, venv, pip) | 37 | 2 min |
| synth --all, both solvers | 59 | 4 min with the stress cases |
| stress layouts, both solvers | 77 | (in the 4 min above) |
| signoff extract, our cells and the kit cells | 10 | 16 min with char, memory cells included |
| char, two corners at once | 351 | (in the 16 min above) |
| block f10 (cover, OpenROAD, stream, Icarus) | 30 | 3 min with the array block |
| make power (f10 in ngspice and OpenSTA) | 154 | none in the plan |
| make entries (every internal_power entry again, two corners at once) | 115 | none in the plan |
| pytest | 34 | 2 min |
| signoff run of signoff/ulm.toml, whole | 481 | 12 min with the two below |
| its z3 variant (drc, lvs, abutment) | 54 | (in the 12 min above) |
| corner rows (signoff/ulm_corners.toml, spec) | 125 | (in the 12 min above) |
| sign-off of the stress cases, both solvers | 74 | 3 min |
| block cases maj5 and key7 (block command and signoff routed) | 85 | none in the plan |
| signoff run of signoff/ulm_mem.toml | not built | 12 min |
| whole .ci/run | 1686 (28.1 min) | 54 min, and 60 min at most |

The pytest stage no longer solves or simulates anything. The layouts of both solvers come from `make library` and `make stress-layouts`, the energy and droop figures from `make char`, and the power figures of block f10 from `make power`, and each test fails when that file is missing or wrong. `make power` costs 2.6 minutes of one core, and the entries check (1.9 minutes on two cores) and the block cases (1.4 minutes) are new since the run of 372d3ed. Liberty at ff, sf and fs is made only by `make corners`, which CI never runs, and CI runs only the ff spec rows of signoff/ulm_corners.toml.

## Against the budgets

The plan budgets 54 minutes on 2 cores with the memory configuration included. The stages measured here take 28.1 minutes, so about 32 minutes of the 60 are left for the memory configuration. Review row M5 estimates about 20 minutes for it at the old cost of a register, about 200 s a corner, and a register now costs about half of that. Stage by stage against the plan's budget table:

| Stage | Budget on 2 cores | Measured | Left for the memory configuration |
| --- | --- | --- | --- |
| install | 2 min | 0.6 min | no change expected |
| synthesis, both solvers and the stress cases | 4 min | 2.3 min | 1.7 min |
| extraction and char | 16 min | 6.0 min | 10.0 min, where three more registers at today's 95 s a corner take about 5 min |
| block f10, the block cases and the array block | 3 min | 1.9 min | 1.1 min |
| make power and make entries | none | 4.5 min | stages the plan lacks, and the memory cells add entries to the second |
| pytest | 2 min | 0.6 min | 1.4 min |
| sign-off of signoff/ulm.toml, its z3 variant and the corner rows | 12 min | 11.0 min | 1.0 min |
| sign-off of signoff/ulm_mem.toml | 12 min | none | 12 min |
| sign-off of the stress cases | 3 min | 1.2 min | 1.8 min |
| whole .ci/run | 54 min | 28.1 min | 32 min to the limit of 60 min |

Other work on the machine moves these figures. The run of 711bb0d took 1621 s without the entries check, the run of 372d3ed took 1469 s with 468 s for the sign-off of signoff/ulm.toml, and a run of commit 5a2efd5, while char runs and sign-off runs of the working tree went on on the other six cores, took 1860 s, of which that sign-off took 641 s.
