<!-- Written by scripts/synth_report.py from build/synth_cpsat.json, build/synth_z3.json, build/synth_stress_cpsat.json and build/synth_stress_z3.json -->
# Layout synthesis figures

Figures of make reports/synth.md on 2026-12-20, one 8-core machine of the chip kind. Each solve ran on one thread. Placement is always z3, so its figures are those of the CP-SAT run (the z3 run repeats the same placement). CPU time is the process time of placement and routing together. Our cells are 5.04 um tall and the kit's 3.78 um, so areas are given beside the widths.

## Library cells

| Cell | Devices | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) | Result |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| ulm_andp4_x1 | 13 | 17 | 41.13 | sg13g2_and4_1 | 14.52 | 48 / 2156567 | 33 / 335 | 7.34 | 36 / 4606344 | 9.31 | proven |
| ulm_fill1 | 0 | 1 | 2.42 | sg13g2_fill_1 | 1.81 |  |  |  |  |  | proven |
| ulm_fill2 | 0 | 2 | 4.84 | sg13g2_fill_2 | 3.63 |  |  |  |  |  | proven |
| ulm_fill4 | 0 | 4 | 9.68 | sg13g2_fill_4 | 7.26 |  |  |  |  |  | proven |
| ulm_inv_x1 | 2 | 3 | 7.26 | sg13g2_inv_1 | 5.44 | 3 / 2315 | 7 / 0 | 0.11 | 6 / 1243200 | 0.54 | proven |
| ulm_nor2_x1 | 4 | 5 | 12.10 | sg13g2_nor2_1 | 7.26 | 7 / 18982 | 9 / 15 | 0.34 | 10 / 1409810 | 0.78 | proven |
| ulm_orp8_x1 | 17 | 23 | 55.64 | sg13g2_or4_1 | 14.52 | 62 / 5682658 | 45 / 577 | 22.25 | 44 / 8550330 | 20.26 | proven |
| ulm_tap | 0 | 1 | 2.42 | none |  |  |  |  |  |  | proven |
| ulm_tspc_dff_x1 | 11 | 13 | 31.45 | sg13g2_dfrbpq_1 | 48.99 | 36 / 1180829 | 23 / 47 | 3.36 | 22 / 3193828 | 3.98 | proven |

## Stress cases

These netlists in tests/cases/stress are not library cells. They size the solver effort for the flip-flop (t_dff), the eight-input N-block without and with its dip-removal device and static output (t_or8, t_orp8), an inverter at kit x4 sizes (t_inv_x4), a two-stage x8 buffer (t_buf_x8), a static latch with a three-state read port (t_latbit), a master-slave register with asynchronous reset (t_dffr) and a matchline keeper with long gates (t_keeper). A result of 'over 30 s' misses the benchmark of 30 s of CPU per cell and solver.

| Cell | Devices | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) | Result |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| t_buf_x8 | 4 | 14 | 33.87 | none |  | 43 / 513392 | 20 / 0 | 1.36 | 22 / 3227851 | 4.81 | proven |
| t_dff | 11 | 13 | 31.45 | none |  | 36 / 1186661 | 23 / 0 | 1.53 | 25 / 3012247 | 3.54 | proven |
| t_dffr |  |  |  | none |  |  |  | 514.57 |  | 507.44 | failed (CP-SAT: placement limit (optimum of net span not proven, sat.canceled); z3: placement limit (optimum of net span not proven, sat.canceled)) |
| t_inv_x4 | 2 | 6 | 14.52 | none |  | 16 / 26508 | 10 / 0 | 0.31 | 10 / 1299868 | 1.51 | proven |
| t_keeper | 7 | 11 | 26.61 | none |  | 28 / 216160 | 18 / 17 | 1.13 | 16 / 1749926 | 2.58 | proven |
| t_latbit |  |  |  | none |  |  |  | 5.02 |  | 9.11 | failed (CP-SAT: routing infeasible (no solution meets the constraints); z3: routing infeasible (no solution meets the constraints)) |
| t_or8 | 13 | 20 | 48.38 | none |  | 55 / 3672326 | 38 / 222 | 8.25 | 44 / 5972140 | 19.02 | proven |
| t_orp8 | 18 | 25 | 60.48 | none |  | 75 / 7114500 | 46 / 926 | 17.27 | 47 / 17446427 | 40.45 | over 30 s |
