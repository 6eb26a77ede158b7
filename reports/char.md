# Characterisation and CI time

The figures come from one run of .ci/run on a clean clone of commit 3c1c140 on 2026-12-20, with HOME empty and the whole run held to two cores of an 8-core machine of the chip kind by `taskset -c 0,1`. `ulpmemtest char` ran its two corners at once, one ngspice session each, so the two cores were both busy for the length of the longer corner. Times per cell are the process time of its corner's worker as char printed it.

## Char per cell

| Cell | tt_1p20V_25C (s) | ss_1p08V_125C (s) |
| --- | ---: | ---: |
| ulm_inv_x1 | 2.6 | 2.6 |
| ulm_nor2_x1 | 8.0 | 8.0 |
| ulm_tspc_dff_x1 | 188.6 | 201.7 |
| ulm_orp8_x1 | 241.0 | 258.3 |
| ulm_andp4_x1 | 172.8 | 180.4 |
| ulm_tap, ulm_fill1, ulm_fill2, ulm_fill4 | 0.0 | 0.0 |
| corner | 613.0 | 651.0 |

The registers take nearly all of it. Each has 18 bisections of setup and hold on the 3 by 3 constraint grid and 6 of pulse width, of about 10 runs each, and the dynamic blocks first run one arc for every input to find the slowest. The data axis of the constraint tables reaches 0.5 ns, whose runs are the longest.

## Against the budgets

| Stage | Budget on 2 cores | Measured |
| --- | ---: | ---: |
| pytest | 2 min | 3.2 min (192.2 s) |
| signoff extract and char, two corners in parallel | 14 min | 10.9 min of char, the longer corner's process time; extraction takes seconds |
| whole .ci/run | 60 min | 27.9 min (1674 s), install, tests, synthesis, char, both sign-off configurations and the stress cases |

The pytest stage is over its budget because the synthesis tests solve the larger cells with both solvers and the char tests start an ngspice worker. It gates nothing, the budget stands as written, and the miss is listed in signoff/pending.
