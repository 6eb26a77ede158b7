# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit 526ac4e on 2026-12-20, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 2.3 | 2.2 |
| ulm_nor2_x1 | 7.3 | 7.4 |
| ulm_tspc_dff_x1 | 123.2 | 126.3 |
| ulm_orp8_x1 | 196.4 | 196.2 |
| ulm_andp4_x1 | 145.3 | 155.1 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| corner | 474.5 | 487.2 |

The registers take nearly all of it. Each has 18 bisections of setup and hold on the 3 by 3 constraint grid and 6 of pulse width, of about 10 runs each, and the dynamic blocks first run one arc for every input to find the slowest.

## Against the budgets

| Stage | Budget on 2 cores | Measured |
| --- | ---: | ---: |
| signoff extract and char, two corners in parallel | 14 min | 8.1 min of char, the longer corner's process time; extraction takes seconds |
| whole .ci/run | 60 min | 24.2 min (1450 s), install, tests, synthesis, char, both sign-off configurations and the stress cases |

The pytest stage took 232.6 s in the same run, over its 2 min budget, because the synthesis tests now solve the larger cells with both solvers. It gates nothing here, and the budget stands as written.
