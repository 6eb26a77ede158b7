<!-- Written by scripts/synth_report.py from build/synth_cpsat.json, build/synth_z3.json, build/synth_stress_cpsat.json, build/synth_stress_z3.json, lib/ulm_tt_1p20V_25C.lib and lib/ulm_ss_1p08V_125C.lib -->
# Layout synthesis figures

Figures of make library, make stress-layouts and ulpmemtest synth t_dffr with each solver on 2026-12-20, one 8-core machine of the chip kind that characterisation and sizing runs shared at the time, so the CPU times are not those of a quiet machine. Each solve ran on one thread. Placement is always z3, so its figures are those of the CP-SAT run (the z3 run repeats the same placement). Cuts counts the placements that routing proved unroutable, each cut and placed again. CPU time is the process time of placement and routing together. Our cells are 5.04 um tall and the kit's 3.78 um, so areas are given beside the widths.

## Library cells

| Cell | Devices | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | Cuts | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) | Result |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| ulm_andp4_x1 | 13 | 17 | 41.13 | sg13g2_and4_1 | 14.52 | 48 / 2156567 | 0 | 33 / 335 | 6.15 | 36 / 4606344 | 8.42 | proven |
| ulm_clkbuf_x8 | 4 | 9 | 21.77 | sg13g2_buf_8 | 23.59 | 26 / 90949 | 0 | 15 / 0 | 0.46 | 14 / 2501839 | 1.06 | proven |
| ulm_fill1 | 0 | 1 | 2.42 | sg13g2_fill_1 | 1.81 |  |  |  |  |  |  | proven |
| ulm_fill2 | 0 | 2 | 4.84 | sg13g2_fill_2 | 3.63 |  |  |  |  |  |  | proven |
| ulm_fill4 | 0 | 4 | 9.68 | sg13g2_fill_4 | 7.26 |  |  |  |  |  |  | proven |
| ulm_inv_x1 | 2 | 3 | 7.26 | sg13g2_inv_1 | 5.44 | 3 / 2315 | 0 | 7 / 0 | 0.13 | 6 / 1243200 | 0.55 | proven |
| ulm_inv_x4 | 2 | 3 | 7.26 | sg13g2_inv_4 | 10.89 | 3 / 2315 | 0 | 7 / 0 | 0.10 | 7 / 674927 | 0.47 | proven |
| ulm_latbit_x1 | 16 | 19 | 45.96 | sg13g2_dlhq_1 + sg13g2_ebufn_2 | 48.99 | 235 / 21814287 | 3 | 37 / 273 | 31.85 | 40 / 6705558 | 71.63 | over 30 s |
| ulm_nor2_x1 | 4 | 5 | 12.10 | sg13g2_nor2_1 | 7.26 | 7 / 18982 | 0 | 9 / 15 | 0.39 | 10 / 1409810 | 1.16 | proven |
| ulm_orp8_x1 | 17 | 23 | 55.64 | sg13g2_or4_1 | 14.52 | 62 / 5682658 | 0 | 45 / 577 | 17.89 | 44 / 8550330 | 24.55 | proven |
| ulm_tap | 0 | 1 | 2.42 | none |  |  |  |  |  |  |  | proven |
| ulm_tie | 2 | 5 | 12.10 | none |  | 7 / 6321 | 0 | 8 / 1 | 0.27 | 9 / 1337071 | 0.84 | proven |
| ulm_tspc_dff_x1 | 11 | 13 | 31.45 | sg13g2_dfrbpq_1 | 48.99 | 36 / 1180829 | 0 | 23 / 47 | 2.72 | 22 / 3193828 | 5.05 | proven |

## Beside the kit

Each static cell is set beside the kit cell that does its work, at an input slew of 0.1 ns (20% to 80%) and a load of 0.02 pF on every cell. The figures are read from the Liberty files by scripts/synth_report.py. Ours are those that `ulpmemtest char` wrote and that signoff arcs simulates again, and the kit's are those of its sg13g2_stdcell library. A delay is the worst arc of the cell, and the input capacitance is that of its largest input pin. Our tie cell drives a high and a low output, so it is set against sg13g2_tiehi and sg13g2_tielo together, with their areas and leakages summed.

### ulm_tt_1p20V_25C beside sg13g2_stdcell_typ_1p20V_25C

| Cell | Kit cell | Area (um2) | Kit area (um2) | Delay rise / fall (ps) | Kit delay rise / fall (ps) | Input capacitance (fF) | Kit input capacitance (fF) | Leakage (pW) | Kit leakage (pW) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ulm_inv_x1 | sg13g2_inv_1 | 7.26 | 5.44 | 202.6 / 165.4 | 115.4 / 107.3 | 1.67 | 2.87 | 20.8 | 63.0 |
| ulm_inv_x4 | sg13g2_inv_4 | 7.26 | 10.89 | 89.0 / 80.9 | 51.3 / 50.1 | 4.43 | 11.22 | 87.6 | 251.9 |
| ulm_nor2_x1 | sg13g2_nor2_1 | 12.10 | 7.26 | 204.6 / 177.3 | 184.1 / 113.8 | 2.34 | 3.04 | 43.4 | 82.9 |
| ulm_clkbuf_x8 | sg13g2_buf_8 | 21.77 | 23.59 | 114.5 / 119.7 | 102.3 / 108.1 | 3.81 | 8.57 | 357.2 | 692.7 |
| ulm_tie | sg13g2_tiehi and sg13g2_tielo | 12.10 | 14.52 | none | none | none | none | 9.6 | 115.9 |

### ulm_ss_1p08V_125C beside sg13g2_stdcell_slow_1p08V_125C

| Cell | Kit cell | Area (um2) | Kit area (um2) | Delay rise / fall (ps) | Kit delay rise / fall (ps) | Input capacitance (fF) | Kit input capacitance (fF) | Leakage (pW) | Kit leakage (pW) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| ulm_inv_x1 | sg13g2_inv_1 | 7.26 | 5.44 | 297.9 / 252.5 | 156.2 / 147.6 | 1.62 | 2.70 | 103.1 | 306.5 |
| ulm_inv_x4 | sg13g2_inv_4 | 7.26 | 10.89 | 117.8 / 105.9 | 71.1 / 69.2 | 4.25 | 10.55 | 464.8 | 1225.7 |
| ulm_nor2_x1 | sg13g2_nor2_1 | 12.10 | 7.26 | 307.4 / 273.4 | 270.9 / 156.5 | 2.27 | 2.84 | 284.9 | 408.9 |
| ulm_clkbuf_x8 | sg13g2_buf_8 | 21.77 | 23.59 | 160.0 / 166.0 | 140.8 / 146.8 | 3.68 | 8.00 | 1956.1 | 3370.8 |
| ulm_tie | sg13g2_tiehi and sg13g2_tielo | 12.10 | 14.52 | none | none | none | none | 2.1 | 26.9 |

## Stress cases

These netlists in tests/cases/stress are not library cells. They size the solver effort for the flip-flop (t_dff), the eight-input N-block without and with its dip-removal device and static output (t_or8, t_orp8), an inverter at kit x4 sizes (t_inv_x4), a two-stage x8 buffer (t_buf_x8), a static latch with a three-state read port (t_latbit), that latch with the match pull-down of a CAM bit (t_cambit), a master-slave register with asynchronous reset (t_dffr) and a matchline keeper with long gates (t_keeper). A result of 'over 30 s' misses the benchmark of 30 s of CPU per cell and solver.

| Cell | Devices | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | Cuts | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) | Result |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| t_buf_x8 | 4 | 14 | 33.87 | none |  | 43 / 513392 | 0 | 20 / 0 | 1.87 | 22 / 3227851 | 5.77 | proven |
| t_cambit | 14 | 17 | 41.13 | none |  | 50 / 3343830 | 0 | 31 / 55 | 4.98 | 32 / 3561434 | 11.13 | proven |
| t_dff | 11 | 13 | 31.45 | none |  | 36 / 1186661 | 0 | 23 / 0 | 1.48 | 25 / 3012247 | 5.08 | proven |
| t_dffr |  |  |  | none |  |  |  |  | 450.51 |  | 499.37 | failed (CP-SAT: placement limit (optimum of net span not proven, sat.canceled); z3: placement limit (optimum of net span not proven, sat.canceled)) |
| t_inv_x4 | 2 | 6 | 14.52 | none |  | 16 / 26508 | 0 | 10 / 0 | 0.21 | 10 / 1299868 | 1.47 | proven |
| t_keeper | 7 | 11 | 26.61 | none |  | 28 / 216160 | 0 | 18 / 17 | 1.05 | 16 / 1749926 | 2.25 | proven |
| t_latbit | 16 | 19 | 45.96 | none |  | 229 / 22758316 | 3 | 37 / 2 | 43.90 | 36 / 7727326 | 69.52 | over 30 s |
| t_or8 | 13 | 20 | 48.38 | none |  | 55 / 3672326 | 0 | 38 / 222 | 9.90 | 44 / 5972140 | 14.85 | proven |
| t_orp8 | 18 | 25 | 60.48 | none |  | 75 / 7114500 | 0 | 46 / 926 | 20.33 | 47 / 17446427 | 27.76 | proven |
