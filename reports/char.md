# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit 372d3ed on 2026-12-20, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. No other simulation or build ran on the machine during that run. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it, and stage times are the wall-clock time between the lines that make printed as it started each stage.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 1.7 | 2.7 |
| ulm_nor2_x1 | 6.0 | 8.0 |
| ulm_inv_x4 | 2.9 | 2.6 |
| ulm_clkbuf_x8 | 10.5 | 11.3 |
| ulm_tie | 0.2 | 0.2 |
| ulm_tspc_dff_x1 | 95.0 | 89.2 |
| ulm_orp8_x1 | 86.9 | 81.2 |
| ulm_andp4_x1 | 63.5 | 62.0 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| energy bench, our 8 cells and their kit cells | 77.1 | 68.0 |
| droop of the dynamic nodes at 125 C | 26.8 | 27.2 |
| corner | 370.6 | 352.4 |

The three registers stay within the target of 100 s a corner on one core. Their constraint points start from the neighbouring grid point's edge and stop at 1 ps or 2% of the edge, and a dynamic block's constraint ends at its first run where zero passes, because the table is floored there. At tt the 36 constraint points of ulm_tspc_dff_x1 took 274 runs against 381 before, and ulm_orp8_x1 and ulm_andp4_x1 took about 90 runs for their 27 points against about 300. The leakage of the states that the operating point loses now pins the held nodes and settles a second figure, which is included in the register times above.

## Stages

| Stage | Measured on 2 cores (s) | Budget on 2 cores, memory included |
| --- | ---: | --- |
| install (Debian packages, venv, pip) | 28 | 2 min |
| synth --all, both solvers | 53 | 4 min with the stress cases |
| stress layouts, both solvers | 91 | (in the 4 min above) |
| signoff extract, our cells and the kit cells | 8 | 16 min with char, memory cells included |
| char, two corners at once | 373 | (in the 16 min above) |
| block f10 (cover, OpenROAD, stream, Icarus) | 34 | 3 min with the array block |
| make power (f10 in ngspice and OpenSTA) | 150 | none in the plan |
| pytest | 26 | 2 min |
| signoff run of signoff/ulm.toml, whole | 468 | 12 min with the two below |
| its z3 variant (drc, lvs, abutment) | 47 | (in the 12 min above) |
| corner rows (signoff/ulm_corners.toml, spec) | 104 | (in the 12 min above) |
| sign-off of the stress cases, both solvers | 84 | 3 min |
| signoff run of signoff/ulm_mem.toml | not built | 12 min |
| whole .ci/run | 1469 (24.5 min) | 54 min, and 60 min at most |

The pytest stage no longer solves or simulates anything. The layouts of both solvers come from `make library` and `make stress-layouts`, the energy and droop figures from `make char`, and the power figures of block f10 from `make power`, and each test fails when that file is missing or wrong. `make power` is new in this run and costs 2.5 minutes of one core. Liberty at ff, sf and fs is made only by `make corners`, which CI never runs, and CI runs only the ff spec rows of signoff/ulm_corners.toml.

## Against the budgets

The plan budgets 54 minutes on 2 cores with the memory configuration included. The stages of the logic configuration measured here take 24.5 minutes, so about 35 minutes of the 60 are left for the memory configuration. Review row M5 estimates about 20 minutes for it at the old cost of a register, about 200 s a corner, and a register now costs less than half of that. Stage by stage against the plan's budget table:

| Stage | Budget on 2 cores | Measured | Left for the memory configuration |
| --- | --- | --- | --- |
| install | 2 min | 0.5 min | no change expected |
| synthesis, both solvers and the stress cases | 4 min | 2.4 min | 1.6 min |
| extraction and char | 16 min | 6.4 min | 9.6 min, where three more registers at today's 90 s a corner take about 4.5 min |
| block f10 and the array block | 3 min | 0.6 min | 2.4 min |
| make power | none | 2.5 min | a stage the plan lacks |
| pytest | 2 min | 0.4 min | 1.6 min |
| sign-off of signoff/ulm.toml, its z3 variant and the corner rows | 12 min | 10.3 min | 1.7 min |
| sign-off of signoff/ulm_mem.toml | 12 min | none | 12 min |
| sign-off of the stress cases | 3 min | 1.4 min | 1.6 min |
| whole .ci/run | 54 min | 24.5 min | 35.5 min to the limit of 60 min |

Earlier runs on the same day show how much other work on the machine moves these figures. A run of commit 5a2efd5, while char runs and sign-off runs of the working tree went on on the other six cores, took 1860 s, of which the sign-off of signoff/ulm.toml took 641 s against 468 s in the run above.
